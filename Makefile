# ----------------------------------------------------------------------
# Makefile  Study, corner builds and tests
# ----------------------------------------------------------------------

BASE_PYTHON ?= python3
VENV        ?= .venv
PYTHON      ?= $(VENV)/bin/python
CONFIG      ?= config/mission.toml
BUILD       ?= build
KIT_CONFIG  ?= config/kit.toml
FIT_STUDY_SAMPLES ?= 32
REFINE_CI_CORNERS ?= lo_0 lo_10y hi_0 hi_10y
SIDRIFT      = $(PYTHON) -m sidrift --config $(CONFIG) --out $(BUILD)
KIT          = $(PYTHON) -m sidrift --out $(BUILD) kit --kit-config $(KIT_CONFIG)
ENVIRONMENT  = $(VENV)/installed

export PYTHONPATH := src

.PHONY: study test unit sweep libs corner edge aged map sta derate derate-test fit fit-ci fit-score fit-study \
        fit-liberty-ci fit-corner-test fit-read fit-read-ci fit-signoff fit-signoff-all refine refine-ci kit kit-all \
        kit-refine kit-report paths paths-ci breakdown report report-ci signoff kit-signoff pending timing clean

# Main job

# The path study's planted fault reads the CI cells' method B libraries,
# which fit-liberty-ci writes from the stored fits before sign-off
study: sweep libs fit refine kit map sta fit-read derate paths breakdown fit-liberty-ci signoff report

sweep: $(ENVIRONMENT)
	$(SIDRIFT) sweep

libs: $(ENVIRONMENT)
	$(SIDRIFT) corners

# One corner only; a planted fault's build needs its netlists and Liberty
# alone, because a faulty model can be too slow for the study's window.
# CELLS gives a partial library of those cells, so that a planted fault's
# build remakes only the cell its fault is judged on.
corner: $(ENVIRONMENT)
	@test -n "$(CORNER)" || { echo "make corner needs CORNER=NAME"; exit 1; }
	$(SIDRIFT) corners $(if $(filter no,$(FIGURES)),--no-figures) $(CORNER) $(if $(CELLS),--cells $(CELLS))

# Input edge of the own-cell tables: sd_inv's fixed point at every slew of
# both pairs, its tails cut on sd_inv's own grid, written to config/edge.toml
edge: $(ENVIRONMENT)
	$(SIDRIFT) edge

# Refresh the committed aged netlists from a full build
aged: libs
	rsync -a --delete $(BUILD)/aged/ cells/aged/
	cp $(BUILD)/verilog/*.v cells/

map: $(ENVIRONMENT)
	$(PYTHON) -m sidrift.characterisation.readback $(BUILD)/lib/*.lib
	$(PYTHON) -m sidrift.mapping $(BUILD)/lib/*.lib

sta: $(ENVIRONMENT)
	$(PYTHON) -m sidrift.sta --out $(BUILD)/sta $(BUILD)/lib/*.lib

# Method C, the derate SDC of every corner and the test ALU's paths with
# each SDC against the aged library; needs the libraries and make map
derate: $(ENVIRONMENT)
	$(SIDRIFT) derate

# OpenSTA applying the derate SDC, against hand values; a planted fault in
# the SDC is judged this way
derate-test: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests/test_derate_sta.py

# Path study: ten sd_inv into each shifter, direct runs against every
# estimate on the log time grid to 15 y, the crossing times and the
# timed-path gate, which also times the logic paths of config/paths.toml at
# their pairs' mission times; needs make fit and make derate
paths: $(ENVIRONMENT)
	$(SIDRIFT) paths --grid

# The timed-path gate at the mission corners, method B on the CI cells;
# CORNERS names some corners, each timed with its pair's t = 0
paths-ci: $(ENVIRONMENT)
	$(SIDRIFT) paths --ci $(if $(CORNERS),--corners $(CORNERS))

# Each shifter at 10 y with one device aged at a time, then all together,
# at the study's reference point; needs the corner builds
breakdown: $(ENVIRONMENT)
	$(SIDRIFT) breakdown

# Study report and its figures from the files of this build, method A's
# errors from sign-off's report; report-ci reads a make test build
report: $(ENVIRONMENT)
	$(SIDRIFT) report

report-ci: $(ENVIRONMENT)
	$(SIDRIFT) report --ci

# Method B: samples of every cell at both pairs, the fit and its score on
# unseen points against method A's libraries and the held-out samples, then
# one library per mission corner written from the fit
fit: $(ENVIRONMENT)
	$(SIDRIFT) fit samples
	$(SIDRIFT) fit score
	$(SIDRIFT) fit liberty

# The same configuration on the CI cells only
fit-ci: $(ENVIRONMENT)
	$(SIDRIFT) fit samples --ci
	$(SIDRIFT) fit score --ci
	$(SIDRIFT) fit liberty --ci

# Method B libraries of the CI cells from the stored fits, optionally of one
# mission corner; a planted fault in the written tables is judged this way
fit-liberty-ci: $(ENVIRONMENT)
	$(SIDRIFT) fit liberty --ci $(if $(CORNER),--corners $(CORNER))

# Interpolation testbench: every grid midpoint of method A's and method B's
# libraries at every mission corner, and the points of config/refine.toml,
# against ngspice with the specification's arc error bound; needs make libs
# and make fit
refine: $(ENVIRONMENT)
	$(SIDRIFT) refine

# The same at four corners, t = 0 and 10 y of both pairs, where method B
# holds the CI cells
refine-ci: $(ENVIRONMENT)
	$(SIDRIFT) refine --ci $(REFINE_CI_CORNERS)

# Method B libraries read back, mapped and timed like method A's. The CI
# cells hold no buffer, and ABC's mapper stops without one, so only the
# libraries of every cell are mapped.
fit-read: $(ENVIRONMENT)
	$(PYTHON) -m sidrift.characterisation.readback $(BUILD)/lib/fit/*.lib
	$(PYTHON) -m sidrift.mapping --out $(BUILD)/map/fit $(BUILD)/lib/fit/*.lib
	$(PYTHON) -m sidrift.sta --out $(BUILD)/sta/fit $(BUILD)/lib/fit/*.lib

fit-read-ci: $(ENVIRONMENT)
	$(PYTHON) -m sidrift.characterisation.readback $(BUILD)/lib/fit/ci/*.lib
	$(PYTHON) -m sidrift.sta --out $(BUILD)/sta/fit/ci $(BUILD)/lib/fit/ci/*.lib

# Fit and score the stored samples again without simulating; a planted
# fault in the fit is judged this way
fit-score: $(ENVIRONMENT)
	$(SIDRIFT) fit score --ci

# Error against degree and sample count, on a larger draw of every cell,
# with the box design at the study's levels held back from every fit
fit-study: $(ENVIRONMENT)
	$(SIDRIFT) fit samples --samples $(FIT_STUDY_SAMPLES) --check
	$(SIDRIFT) fit study

# Kit cells on the netlists that sign-off extracts from the kit's layouts,
# one library per kit corner; kit-all also builds the parts left out
kit: $(ENVIRONMENT)
	$(KIT) schematics
	signoff extract signoff/kit.toml
	$(KIT) libs

kit-all: $(ENVIRONMENT)
	$(KIT) schematics
	signoff extract signoff/kit.toml
	$(KIT) libs --all

kit-refine: $(ENVIRONMENT)
	$(KIT) refine

# Tables of the kit reference document from sign-off's output of
# signoff/kit.toml; run after make kit-all and that sign-off run
kit-report: $(ENVIRONMENT)
	$(PYTHON) -m sidrift.kitreport $(BUILD)/signoff/kit --out $(BUILD)/report/kit_reference.rst

# Tests and sign-off

test: unit sweep libs fit-ci refine-ci fit-corner-test kit map sta fit-read-ci derate paths-ci breakdown signoff \
      fit-signoff kit-signoff report-ci pending

# The tests under tests/flow read a make test build and run after it
unit: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests --ignore=tests/flow

# One entry of a method B library at a corner of the probability box against
# the fit and the held-out direct run there; needs make fit-ci
fit-corner-test: $(ENVIRONMENT)
	SIDRIFT_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/flow

signoff:
	signoff run signoff/sidrift.toml

# Method B libraries against the committed aged netlists: the CI cells, and
# every cell after make study
fit-signoff:
	signoff run signoff/sidrift_fit.toml

fit-signoff-all:
	signoff run signoff/sidrift_fit_all.toml

# The typical kit corner must hold the logic cells and pass
kit-signoff: $(ENVIRONMENT)
	signoff run signoff/kit.toml
	$(KIT) check

pending: $(ENVIRONMENT)
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PYTHON) -m sidrift.pending signoff/pending

# Cost of one method A cell job and one method B run, split by ngspice run;
# TIMING gives options, such as --cell sd_inv --corner hi_0 --pair hi
timing: $(ENVIRONMENT)
	$(PYTHON) -m sidrift.tools.timing --config $(CONFIG) --out $(BUILD)/timing $(TIMING)

# Python environment
# Only the dependencies are installed, and the package runs from src/, so
# that a planted fault's copy of the tree runs its own code.

$(ENVIRONMENT): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(BASE_PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install --quiet -r $(VENV)/requirements.txt
	touch $@

clean:
	rm -rf $(BUILD)
