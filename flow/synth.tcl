# Synthesis of snip_ctrl to the sg13g2 standard cells (yosys -c flow/synth.tcl)

yosys -import

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $liberty]} {
    fail "Liberty file not found: $liberty"
}
set source rtl/snip_ctrl.sv
if {[info exists ::env(CTRL_RTL)]} {
    set source $::env(CTRL_RTL)
}
if {![file readable $source]} {
    fail "RTL not found: $source"
}
set out build/ctrl
if {[info exists ::env(CTRL_BUILD)]} {
    set out $::env(CTRL_BUILD)
}
file mkdir $out

# Same exclusions as the ORFS platform, so both netlists use the same cells
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

read_liberty -lib $liberty
read_slang $source
hierarchy -check -top snip_ctrl
synth -top snip_ctrl -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean

# Constants and port-to-port wires become real cells, since the SPICE netlist
# has no other way to drive them
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean

check -assert
hierarchy -check
tee -o $out/synth_stat.txt stat -liberty $liberty

write_json $out/snip_ctrl.json
write_verilog -noattr -noexpr $out/snip_ctrl.v
