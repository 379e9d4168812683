# fractionswing: `make cells` builds every cell, `make test` checks them.
PY      ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
STAMP   := $(VENV)/.installed
JOBS    ?= $(shell nproc)
TOOLS   := magic netgen klayout ngspice xschem openroad

.PHONY: views cells test tools bench drc block clean unmet release margins libcheck-all pathcheck compare

$(STAMP): requirements.txt pyproject.toml
	@command -v $(PY) >/dev/null || { echo "error: $(PY) not found (need Python 3.11)"; exit 1; }
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -r requirements.txt
	$(BIN)/pip install -q --no-deps -e .
	touch $@

tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "error: required tool '$$t' not found on PATH"; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT/sky130A not found"; exit 1; }

cells: $(STAMP) tools
	$(BIN)/fractionswing cells -j $(JOBS)

drc: cells
	$(BIN)/fractionswing drc -j $(JOBS)

# every design folder block/<design>/ (or one: make block DESIGN=slice); the routed
# pictures go to PICTURES (the README's, docs/img, unless a test points it elsewhere)
PICTURES ?= docs/img
block: cells
	$(BIN)/fractionswing block --picture $(PICTURES) $(DESIGN)

test: cells
	$(BIN)/pytest -q

# every generated library view, after a layout, size or VREF change: LEF, CDL, Verilog,
# Liberty at every sign-off corner and corners.EXTRA (only the cells whose layout or extraction deck
# changed are characterized again), datasheets
views: cells
	$(BIN)/fractionswing lef
	$(BIN)/fractionswing cdl
	$(BIN)/fractionswing verilog
	$(BIN)/fractionswing liberty --corner all -o lib
	$(BIN)/fractionswing liberty --corner extra -o lib
	$(BIN)/fractionswing datasheet

# issue 14: every cell over process x temperature x VDD x VREF and mismatch (the full
# set; tests/test_margins.py runs the reduced set `ci`): docs/margins.md and its plot
margins: cells
	$(BIN)/fractionswing margins --set full --report docs/margins.md

# the Liberty spot re-simulation at EVERY sign-off corner (CI runs the first three)
libcheck-all: cells
	FS_SPOT_CORNERS=all $(BIN)/pytest -q -s tests/test_liberty_arcs.py tests/test_liberty.py

# STA vs SPICE on the DSL path, timing and power, every figure printed (tt, ss)
pathcheck: cells
	$(BIN)/fractionswing pathcheck --corner tt,ss

# DSL cells vs their kit counterparts (and CVSL), all extracted R+C, tt/ss/ff, 0 and 5 fF per leg:
# docs/compare.md and docs/img/compare_<corner>.png in one command (flows/compare.py)
compare: cells
	$(BIN)/fractionswing compare --corner tt,ss,ff --wire 0,5 --report docs/compare.md

# every bench/bench_*.py on its full input (hours of CPU). Variables narrow the benches
# that take them: CELLS and CORNERS (comma lists; corners tt, ss, ff), DESIGN (block
# design), MARGINS_SET (margins set). The smallest run (tests/test_bench.py):
#   make bench CELLS=dsl_buf_x1 CORNERS=tt DESIGN=slice MARGINS_SET=ci JOBS=2
# Bad input stops at once (exit 2); a bench that fails otherwise is named at the end,
# after the others have printed their figures.
comma := ,
BENCH_CELLS  = $(subst $(comma), ,$(CELLS))
BENCH_CORNER = $(if $(CORNERS),--corner $(CORNERS))
bench_block.py   = $(DESIGN)
bench_cells.py   = $(BENCH_CELLS)
bench_char.py    = $(BENCH_CORNER) $(BENCH_CELLS)
bench_compare.py = $(BENCH_CORNER) $(BENCH_CELLS)
bench_drc.py     = -j $(JOBS) $(BENCH_CELLS)
bench_flows.py   = $(BENCH_CORNER) $(BENCH_CELLS)
bench_margins.py = $(MARGINS_SET) $(if $(CELLS),--cells $(CELLS))
bench_signoff.py = -j $(JOBS) $(BENCH_CELLS)
bench_sim.py     = $(BENCH_CORNER) $(BENCH_CELLS)
bench_sleep.py   = $(BENCH_CORNER)
bench_vref.py    = $(BENCH_CORNER)
run_bench = echo "== $1"; $(BIN)/python $1 $($(notdir $1)); r=$$?; [ $$r = 2 ] && exit 2; \
	[ $$r = 0 ] || failed="$$failed $1";
bench: cells
	@failed=; $(foreach b,$(sort $(wildcard bench/bench_*.py)),$(call run_bench,$b)) \
	[ -z "$$failed" ] || { echo "bench: failed:$$failed" >&2; exit 1; }

unmet: $(STAMP)
	@$(BIN)/fractionswing unmet

# cuts nothing yet: it only refuses while docs/unmet.md holds a row
release: $(STAMP)
	$(BIN)/fractionswing unmet --release
	@echo "release: no unmet figure (nothing is tagged yet)"

clean:
	rm -rf build
