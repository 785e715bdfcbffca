yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]

# cells never to be picked by the mapper
set dont_use {}
foreach cell {sg13g2_sighold sg13g2_antennanp sg13g2_fill_* sg13g2_decap_* sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sdf* sg13g2_dlygate*} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/range_ctrl.sv
synth -top range_ctrl -flatten

dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean

setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
tee -o $build/range_ctrl.stat stat -liberty $liberty

write_json $build/range_ctrl.json
write_verilog -noattr $build/range_ctrl.v
