# pulse-margin

pulse-margin writes NLDM Liberty for sky130_fd_sc_hd and sky130_fd_sc_hdll cells at reduced supply, from -40 C to 125 C, without simulating every table at every corner. It fits a current model to a few ngspice runs per device and a small correction to each timing arc, and computes the delay, transition and leakage tables of any supply and temperature from them. The tables describe the kit's schematic netlists (the hd SPICE netlist, and the hdll CDL with the sa, sb and sd that it gives every transistor), which carry none of the layout's wiring or junction capacitance, so they are faster than the laid-out cells, most at light loads. A cell that misses a check against direct ngspice runs is left out of the library. The first cells are inv_4 and nand3_1. The model and its checks are described in *pulse-margin method* (`doc/method.md`), and the findings that shaped them in the *Design review* (`doc/design_review.rst`).

## Running it

Set `PDK_ROOT` to the folder that holds `sky130A` and `sky130_fd_sc_hdll`, and run the CI plan with

    bin/pulse-margin run

This runs the extraction, the arc fit, the held-out gate, the grid refinement, the Liberty writer and the report. `heldout` stops at the gate's verdict, `forms --model wi` runs the fit and the gate with another card for the report, `steps` runs the step-control list, and `extract`, `fit` and `report` run parts of the flow. `--model` chooses `wi` (weak inversion only), `ekv` (one EKV channel) or `ekv2` (the default). The usage, with the plans that exist, is printed for a bad option.

ngspice and the Tcl workers run as many jobs as there are cores, or `PULSE_MARGIN_JOBS` if you set it, which must be a plain decimal count (`0x2`, ` 2` and `010` are refused) and is read before any run. No stage starts more Tcl workers than it has items. A run holds the build folder until it ends, so a second run at the same time needs its own `PULSE_MARGIN_BUILD`.

## Plans

A plan is a Tcl file ending in a dict with the keys `name`, `flavours`, `cells`, `extraction`, `training`, `heldout` and `liberty`, and optionally `pending` and `probes`, as in `plans/ci.tcl`. A probe is a point that the held-out gate judges besides its own, given as `{flavour cell corner input edge slew_ns load_ff}` (for example `{hd nand3_1 tt_125C_0v70 B fall 6.81375 0.5}`, the output edge, the input transition in ns and the load in fF). `--plan` takes a name under `plans/` (`ci`, the default and today the only one) or the path of a plan file (`PATH.tcl`), whose `name` must be the file's own name. The whole plan is checked when it is read, before any ngspice run, and the message names the plan file (with the line of a Tcl error). It is refused for an unknown key, a repeated list entry, an empty list (the held-out corners excepted), a corner name that does not parse or is not in its one written form (`tt_025C_1v8` for `tt_025C_1v80`), a supply off the 10 mV step or above 1.8 V, a temperature that is not a whole degree, or a held-out corner that it also trains on. A temperature outside -40 C to 125 C is printed as a warning when the plan is read and is stated in the report and in each Liberty file, because the models are extrapolated there.

`pending` names the list of misses that the plan answers to. The CI plan names `signoff/pending`, which sign-off reads. A plan that names no list writes every cell that passes and fails the run on any miss. `tests/cases/plan/small.tcl` (hd inv_4, trained at 0.6 and 1.8 V) is such a plan. With the code of 7af69d0 it writes hd inv_4 at tt_025C_1v80 and fails at tt_025C_1v20, where the model comes to 0.98 of the bound near 232 ps and 1.84 fF, which leaves interpolation 0.05 of its budget, and the rise transition table misses that by 2.11. A run removes its plan's Liberty and report before it starts, so that a run that stops early leaves none that reads as its own.

## Checks and sign-off

You run everything that CI runs with

    make check

It runs the tests (`make test`), the CI plan (`make run`), the weak-inversion card at the gate's points (`make forms`), the scipy refit (`make refit`), both sign-off runs (`make signoff`) and the report again (`make report`), after installing numpy and scipy into `build/pyenv` if they are missing, and prints the time of each stage. `.ci/run` prints `signoff/pending`, installs any missing Debian packages and runs the same. `make clean` keeps only `build/runs` and `build/pyenv`, and `make distclean` removes `build/`.

`signoff` runs once with `signoff/hd.toml` and once with `signoff/hdll.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, and no release is cut while that file holds a row. A cell left out at a corner must stand there with its error. Rows about cells or corners outside a plan are not judged by that plan's run, which says how many it left. A run of a plan that writes the kit's own corner (tt_025C_1v80) fails when a flavour has no cell there, whatever `signoff/pending` holds, because sign-off measures the median error against the kit's tables only on a written file.

## Results of the CI plan

The CI plan is a fixed sample meant to fit 60 minutes on 2 cores: inv_4 and nand3_1 of both flavours at the kit's corner tt_025C_1v80 and the held-out corners tt_n40C_0v80, tt_085C_0v70, tt_125C_0v70 and tt_025C_1v20. These figures come from its 2-core CI run of commit 7af69d0, from a clean clone with an empty HOME. The gate judges every entry and midpoint along each grid's edges, the plan's probes and the written tables between their entries. hd inv_4 and hdll inv_4 are written at the kit's corner, so signoff compares both flavours with the kit's tables there.

| Figure | CI run of 7af69d0 |
|---|---|
| Liberty files written | 6 (6 at 3e2bbb0) |
| signoff's direct runs of the written files | all pass |
| Gate points that miss 5% or 2 ps | 125 of 13,676 points, 3,188 of them between written entries (126 of 14,019 at 3e2bbb0) |
| signoff's median error against the kit's tables at tt_025C_1v80 | 4.8% (hd), 13.9% (hdll) |
| Worst leakage error, against a bound of 25% | +23.7% (hd nand3_1 at tt_025C_1v80) |
| Gate points that the weak-inversion card misses | 8,034 of 10,488 |
| `make check` | 1,418 s (2,333 s at 3e2bbb0, on a host that ran the unchanged card fits 1.9 times slower) |

The rest of that run's figures, with the table grids and the stage times, are in *Results of the ci plan* (`doc/results/ci.md`). *CI budget* (`doc/results/budget.md`) puts the specification's CI items at about 58 minutes, over the 55 kept for them, so the sample must get cheaper before the next item is built.

## Requirements

| Tool | Used for | Source |
|---|---|---|
| Tcl 8.6 and tcllib 2.0 | the product and its tcltest suite | Debian packages tcl and tcllib |
| ngspice 45 | every simulation | installed on the machine |
| Python 3 with numpy and scipy | the independent checks in `check/` | PyPI, installed into `build/pyenv` by `make pyenv` |
| OpenSTA and Yosys | reading the written Liberty inside `signoff` | installed on the machine |
| `signoff` | the project's sign-off, run whole by `make check` | installed on the machine |

Every package is the one asked for. None had to be replaced by the nearest version a registry served.

## Layout

| Path | Contents |
|---|---|
| `bin/` | the `pulse-margin` command |
| `lib/pulsemargin/` | the Tcl package, one file per stage |
| `decks/` | SPICE deck templates |
| `plans/` | corner plans (`ci`) |
| `check/` | independent Python checks |
| `signoff/` | sign-off configurations and `pending` |
| `tests/` | tcltest files, their inputs, kit excerpts and fault patches |
| `doc/` | the method, the design review, and committed results and measurements |
| `samples/` | a few written Liberty files |

## Outputs

Each plan keeps its cards, samples, predictions, report and Liberty under `build/plans/NAME/`. For the CI plan these are `build/plans/ci/lib/FLAVOUR/CORNER/CELL.lib`, one Liberty file per cell and corner, the report `build/plans/ci/report/ci.md` and the cards `build/plans/ci/models/tt/cards.dict`. The ngspice cache `build/runs`, the memo `build/memo`, the kit stage `build/kit` and `build/pyenv` are shared by every plan.
