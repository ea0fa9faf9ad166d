* pair-measurement case: two levels of subcircuits, a continuation line and an include
.include pairs_cells.spice
vsupply vdd 0 1.2
xtop vdd out 0 outer
.control
* a control line that looks like an instance must be skipped
xfake a b c d sg13_lv_nmos
.endc
.end
