set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/ctrl
set top rf_ctrl
if {[info exists ::env(TOP)] && $::env(TOP) ne ""} {
    set top $::env(TOP)
}

file mkdir $out

# read, the Liberty cells also give the JSON its pin directions
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/$top.sv
yosys hierarchy -check -top $top

# generic synthesis
yosys synth -top $top -flatten

# map to the kit cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# checks
yosys check -assert -mapped
yosys stat -liberty $liberty

# write
yosys write_verilog -noattr -noexpr $out/$top.v
yosys write_json $out/$top.json
