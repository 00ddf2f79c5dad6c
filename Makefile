# ITSY library build: draw, extract, characterise, sign off
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
ITSY := PYTHONPATH=$(CURDIR) $(BIN)/python -m itsy.cli
CONFIG := signoff/itsy.toml
BUILD_STAGES := setup draw extract block char verilog

.PHONY: all test setup draw extract block char verilog update compare results bank-report mismatch signoff pytest pending bench-cost stage-table clean

# stages in turn, each with its wall time and the CPU time (user plus system) of all its processes
STAGE_TIMES := build/stage-times.txt

define stages
	@mkdir -p build; : > $(STAGE_TIMES); for stage in $(1); do \
	  /usr/bin/time -f "%e %U %S" -o build/stage.time $(MAKE) --no-print-directory $$stage; status=$$?; \
	  set -- $$(tail -n 1 build/stage.time); wall=$$(echo $$1 | awk '{printf "%.0f", $$1}'); \
	  cpu=$$(echo "$$2 $$3" | awk '{printf "%.0f", $$1 + $$2}'); echo "$$stage $$wall $$cpu" >> $(STAGE_TIMES); \
	  [ $$status -eq 0 ] || { echo "stage $$stage failed after $$wall s of wall time and $$cpu s of CPU"; exit 1; }; \
	  echo "stage $$stage: $$wall s of wall time, $$cpu s of CPU"; \
	done; $(MAKE) --no-print-directory stage-table
endef

all:
	$(call stages,$(BUILD_STAGES) signoff)

test:
	$(call stages,$(BUILD_STAGES) signoff pytest)

setup: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

draw: setup
	$(ITSY) draw

# the kit's drivers too, for results/inv_x1.md, inv_x4.md and buf_x2.md and their tests
extract: setup
	signoff extract $(CONFIG) $$($(ITSY) list --names) sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_2

# the register bank, placed and routed on our cells, with its wall time
BLOCK := build/block
BLOCK_STEPS := floorplan pins tapcell pdn place route fill parasitics
OPENROAD := openroad -exit -no_init -no_splash -threads 2

block: setup
	@start=$$(date +%s); mkdir -p $(BLOCK); \
	$(ITSY) pulse-nets flow/regbank32/regbank32.v || exit 1; \
	distance=$$($(ITSY) tap-distance) || exit 1; export ITSY_TAP_DISTANCE=$$distance; \
	for step in $(BLOCK_STEPS); do \
	  $(OPENROAD) flow/regbank32/$$step.tcl > $(BLOCK)/$$step.log 2>&1 || \
	    { tail -n 20 $(BLOCK)/$$step.log; echo "block step $$step failed, log in $(BLOCK)/$$step.log"; exit 1; }; \
	  grep '^block: ' $(BLOCK)/$$step.log; \
	done; \
	flow/regbank32/merge.sh > $(BLOCK)/merge.log 2>&1 || { tail -n 20 $(BLOCK)/merge.log; echo "GDS merge failed"; exit 1; }; \
	echo "wrote $(BLOCK)/regbank32.odb, $(BLOCK)/regbank32.def, $(BLOCK)/regbank32.spef and $(BLOCK)/regbank32.gds"; \
	$(ITSY) pulse-nets $(BLOCK)/regbank32.v || exit 1; \
	$(ITSY) junctions $(BLOCK)/regbank32.def || exit 1; \
	$(ITSY) pulse-parasitics $(BLOCK)/regbank32.spef || exit 1; \
	echo "make block: $$(( $$(date +%s) - start )) s"

char: setup
	$(ITSY) char

verilog: setup
	$(ITSY) verilog

update: setup
	$(ITSY) update

# results/inv_x1.md, inv_x4.md and buf_x2.md: our drivers against the kit's
compare: extract
	$(ITSY) compare

# results/eptspc_x1.md and results/detspc_x1.md, after a signoff run
results: setup
	$(ITSY) results

# results/regbank32.md, after make block and a signoff run
bank-report: setup
	$(ITSY) bank-report

# results/eptspc_x1_mismatch.md, EPTSPC_X1 at its Liberty setup and hold in slow-corner mismatch samples
mismatch: setup
	$(ITSY) mismatch

signoff:
	signoff run $(CONFIG)

pytest: setup
	PYTHONPATH=$(CURDIR) $(BIN)/python -m pytest -q

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ngspice runs and CPU time of each command bench in the last signoff run
bench-cost: setup
	$(ITSY) bench-cost

# wall and CPU time of the stages of the last make or make test, on this machine's cores
stage-table:
	@[ -s $(STAGE_TIMES) ] || { echo "no stage times in $(STAGE_TIMES)"; exit 1; }
	@awk -v cores=$$(nproc) 'BEGIN {print "| stage | wall s | CPU s |"; print "|---|---|---|"} \
	  {printf "| %s | %.0f | %.0f |\n", $$1, $$2, $$3; wall += $$2; cpu += $$3} \
	  END {printf "| all, on %d cores | %.0f | %.0f |\n", cores, wall, cpu}' $(STAGE_TIMES)

clean:
	rm -rf build
