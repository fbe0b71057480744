yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/synth

# READ AND ELABORATE
read_slang rtl/brevflight_ctrl.sv --top brevflight_ctrl
hierarchy -check -top brevflight_ctrl

# GENERIC SYNTHESIS
synth -top brevflight_ctrl -flatten

# KIT CELLS
read_liberty -lib $liberty
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# REPORTS AND NETLISTS
tee -o build/synth/brevflight_ctrl.stat stat -liberty $liberty
write_verilog -noattr build/synth/brevflight_ctrl.v
write_json build/synth/brevflight_ctrl.json
