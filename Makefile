# ----------------------------------------------------------------------
# Makefile  Study, corner builds and tests
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  ?= config/mission.toml
BUILD   ?= build
SIDRIFT  = $(PYTHON) -m sidrift --config $(CONFIG) --out $(BUILD)

export PYTHONPATH := src

.PHONY: study test unit sweep libs corner aged figures map signoff pending clean

# Main job

study: sweep libs figures map

sweep:
	$(SIDRIFT) sweep

libs:
	rm -rf $(BUILD)/aged $(BUILD)/lib $(BUILD)/verilog $(BUILD)/results/shifts $(BUILD)/results/study
	$(SIDRIFT) corners

figures:
	$(SIDRIFT) figures

# One corner only, as a planted fault's build needs it
corner:
	@test -n "$(CORNER)" || { echo "make corner needs CORNER=NAME"; exit 1; }
	$(SIDRIFT) corners $(CORNER)

# Refresh the committed aged netlists from a full build
aged: libs
	rsync -a --delete $(BUILD)/aged/ cells/aged/
	cp $(BUILD)/verilog/*.v cells/

map:
	$(PYTHON) -m sidrift.readback $(BUILD)/lib/*.lib
	$(PYTHON) -m sidrift.mapping $(BUILD)/lib/*.lib

# Tests and sign-off

test: unit sweep libs figures map signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/sidrift.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PYTHON) -m sidrift.pending signoff/pending

clean:
	rm -rf $(BUILD)
