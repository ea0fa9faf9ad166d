# Controller: synthesis to kit cells, its SPICE netlist, bench and flow

CTRL_BUILD := build/ctrl
CTRL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: ctrl ctrl-logic ctrl-flow

ctrl: $(CTRL_BUILD)/snip_ctrl.spice

# abc can hang under a long TMPDIR, so synthesis runs with /tmp
$(CTRL_BUILD)/snip_ctrl.json $(CTRL_BUILD)/snip_ctrl.v &: rtl/snip_ctrl.sv flow/synth.tcl
	@command -v yosys >/dev/null || { echo "ctrl: yosys not found on PATH" >&2; exit 1; }
	@test -f "$(CTRL_LIBERTY)" || { echo "ctrl: kit Liberty not found: $(CTRL_LIBERTY)" >&2; exit 1; }
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/synth.log -c flow/synth.tcl

$(CTRL_BUILD)/snip_ctrl.spice: $(CTRL_BUILD)/snip_ctrl.json flow/netlist_spice.py
	@test -f "$(CTRL_CELLS)" || { echo "ctrl: kit cell netlist not found: $(CTRL_CELLS)" >&2; exit 1; }
	python3 flow/netlist_spice.py $< $@

ctrl-logic:
	python3 benches/logic.py --work $(CTRL_BUILD)/logic

ctrl-flow:
	python3 flow/flow.py --work build/flow
