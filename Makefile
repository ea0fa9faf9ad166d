# SNIP build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all netlists check pending test signoff sim crossings tools plots model-sweeps schematic results warm-start clean

all: netlists

include layout/layout.mk

tools:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "the IHP SG13G2 kit is not under $(PDK_ROOT)" >&2; exit 1; }
	@for tool in ngspice xschem signoff python3; do \
	  command -v $$tool >/dev/null || { echo "$$tool not found on PATH" >&2; exit 1; }; done

# stage schematic
netlists: build/cells/snip_stage.spice

build/cells/snip_stage.spice: cells/snip_stage.sch cells/snip_stage.sym | tools
	@test -f "$(XSCHEMRC)" || { echo "the kit's xschemrc is missing: $(XSCHEMRC)" >&2; exit 1; }
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# The sheet is drawn by snip_stage_sheet.py from the device table in snip_stage_sch.py.
cells/snip_stage.sch cells/snip_stage.sym: cells/snip_stage_sheet.py cells/snip_stage_sch.py
	python3 cells/snip_stage_sheet.py

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# every open item, before the runs, so that CI shows them whatever the verdict
pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: pending all test signoff

sim: all
	signoff sim signoff/snip.toml regulation --corner $(CORNER) --samples 0 --out build/sim

# Each block's own bench at the crossings of the specified ranges, outside CI; writes doc/crossings.rst.
crossings: all
	python3 benches/crossings.py

# doc/startup.png and doc/regulation.png are generated here
plots: all
	@python3 -c 'import matplotlib' 2>/dev/null || { echo "the plots need the Python package matplotlib" >&2; exit 1; }
	signoff sim signoff/snip.toml startup --corner tt --samples 0 --out build/plots/startup
	signoff sim signoff/snip.toml regulation --corner tt --samples 0 --out build/plots/regulation
	python3 doc/plots.py --startup build/plots/startup/spec/startup/tt/run.raw \
	  --regulation build/plots/regulation/spec/regulation/tt/run.raw

# The model against load, supply and temperature at tt, with the transistor figures of the last
# whole run (make check) at the corners as points; writes doc/model_sweeps.png, outside CI.
RUN ?= the whole run of $(shell git rev-parse --short HEAD)
# signoff sim fails the agreement rows away from 1.2 V, where the bench runs no transistors, so
# its status is ignored here and doc/model_sweeps.py checks that every point has its parameters.
SUPPLIES := 1.08,1.14,1.2,1.26,1.32
TEMPERATURES := -40,0,27,65,105
model-sweeps: all
	@python3 -c 'import matplotlib' 2>/dev/null || { echo "the plots need the Python package matplotlib" >&2; exit 1; }
	@test -f build/signoff/snip/spec/values.csv || { echo "no whole run in build/signoff/snip: run make check first" >&2; exit 1; }
	-signoff sim signoff/snip.toml model --corner tt --at vdd=$(SUPPLIES) -j 4 --samples 0 --out build/sweeps/supply
	-signoff sim signoff/snip.toml model --corner tt --at temp=$(TEMPERATURES) -j 4 --samples 0 --out build/sweeps/temperature
	python3 doc/model_sweeps.py --supply build/sweeps/supply --supplies=$(SUPPLIES) \
	  --temperature build/sweeps/temperature --temperatures=$(TEMPERATURES) \
	  --values build/signoff/snip/spec/values.csv --run "$(RUN)"

# Every bench with the stage's schematic in place of its extraction, for the datasheet (outside CI)
BENCHES := regulation startup openloop disable clkgen comparator divider model
STAGE_BENCHES := stage mq_return
schematic: all
	signoff sim signoff/snip.toml $(BENCHES) --schematic --corner tt,slow,fast,cold_high --samples 0 -j 4 \
	  --out build/schematic
	signoff sim signoff/snip_stage.toml $(STAGE_BENCHES) --schematic --corner tt,slow,fast,cold_high --samples 0 -j 4 \
	  --out build/schematic-stage

# benches/warm_start.spice, the state between bursts at each corner, from 8 us regulation runs at
# the four corners that start from the committed one (outside CI); run it after a change to the
# circuit. The divider's legs settle with a time constant of about 3 us, hence the long runs; bursts
# is set above the count that 8 us holds, so that the runs go on to run_length.
warm-start: all
	signoff sim signoff/snip.toml regulation --corner tt,slow,fast,cold_high --at run_length=8e-6 --at bursts=100 \
	  --samples 0 -j 4 \
	  --out build/warm-start
	python3 benches/warm_start.py build/warm-start/spec/regulation \
	  --run "8 us regulation runs of $(shell git rev-parse --short HEAD) at the four corners"

# doc/results.rst from the last whole run (make check) and make schematic
results:
	python3 doc/results.py build/signoff/snip/spec/values.csv build/signoff/snip_stage/spec/values.csv \
	  --schematic build/schematic/spec/values.csv --model build/signoff/snip/spec/model \
	  --run "Whole \`\`signoff run\`\` of $(RUN), with the three pump stages extracted from their layout and the other blocks as schematic."

clean:
	rm -rf build
