# pulse-margin build and checks

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := check
.NOTPARALLEL:

PYTHON := build/pyenv/bin/python
TIMES := build/times

# Keep pip away from HOME, which is empty in CI
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK := 1

# Stage timing
stage_begin = mkdir -p $(TIMES) && date +%s > $(TIMES)/$@.start && echo "== $@"
stage_end = elapsed=$$(( $$(date +%s) - $$(cat $(TIMES)/$@.start) )) && echo $$elapsed > $(TIMES)/$@.seconds && echo "== $@ took $$elapsed s"

.PHONY: pyenv test run forms refit signoff report check clean distclean

pyenv:
	@echo "pyenv: looking for numpy and scipy in build/pyenv"
	@if ! $(PYTHON) -c "import numpy, scipy" 2>/dev/null; then \
	    echo "pyenv: creating build/pyenv"; \
	    python3 -m venv build/pyenv; \
	    echo "pyenv: installing numpy and scipy from PyPI"; \
	    $(PYTHON) -m pip install --quiet numpy scipy; \
	fi
	@$(PYTHON) -c 'import numpy, scipy; print("pyenv: numpy", numpy.__version__, "scipy", scipy.__version__)'

test: pyenv
	@$(stage_begin)
	tclsh tests/all.tcl
	$(PYTHON) -m unittest discover -s check -v
	@$(stage_end)

run:
	@$(stage_begin)
	@echo "run: PULSE_MARGIN_JOBS=$${PULSE_MARGIN_JOBS:-unset, one job per core}"
	tclsh bin/pulse-margin run --plan ci
	@$(stage_end)

# The weak-inversion form at the gate's points, for the report
forms: run
	@$(stage_begin)
	tclsh bin/pulse-margin forms --plan ci --model wi
	@$(stage_end)

refit: run pyenv
	@$(stage_begin)
	$(PYTHON) check/refit.py build/plans/ci/models
	@$(stage_end)

# Run both configurations before failing, so that one log shows both verdicts
signoff:
	@$(stage_begin)
	@mkdir -p build/logs
	@failed=0; \
	summary=(); \
	for config in hd hdll; do \
	    echo "signoff run signoff/$$config.toml"; \
	    status=0; \
	    signoff run signoff/$$config.toml 2>&1 | tee build/logs/signoff-$$config.log || status=$$?; \
	    summary+=("signoff $$config: exit $$status, $$(tail -n 1 build/logs/signoff-$$config.log)"); \
	    if [ $$status -ne 0 ]; then failed=1; fi; \
	done; \
	printf '%s\n' "$${summary[@]}"; \
	exit $$failed
	@$(stage_end)

# Render the results again with the sign-off figures
report:
	@$(stage_begin)
	tclsh bin/pulse-margin report --plan ci
	@$(stage_end)

check: test run forms refit signoff report
	@echo "== check: stage times"
	@for stage in test run forms refit signoff report; do \
	    echo "$$stage: $$(cat $(TIMES)/$$stage.seconds) s"; \
	done

clean:
	@echo "clean: removing build/ except build/runs and build/pyenv"
	@if [ -d build ]; then \
	    find build -mindepth 1 -maxdepth 1 ! -name runs ! -name pyenv -exec rm -rf {} +; \
	fi

distclean:
	@echo "distclean: removing build/"
	rm -rf build
