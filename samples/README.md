# Sample Liberty files

These files are copies of `build/plans/ci/lib/FLAVOUR/CORNER/CELL.lib`, renamed CELL.CORNER.lib, as `bin/pulse-margin run --plan ci` wrote them. The first comment of each file names the commit and the plan of the run that made it. They are kept so that you can read the format without running the flow, and no check reads them.

Only cells that pass the held-out gate and whose refined tables meet the interpolation budget are written, so a cell or corner that stands in `signoff/pending` has no sample.
