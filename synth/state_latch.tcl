yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/state_latch.sv
hierarchy -check -top state_latch
synth -top state_latch -flatten

# MAP TO THE KIT'S CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty

# NETLIST FOR THE CONVERTER
write_json build/logic/state_latch.json
