# synth_fsm: sar_fsm to the kit's standard cells
yosys -import
set lib $::env(LIB)
read_liberty -lib $lib
read_slang -D SYNTHESIS ../rtl/sar_fsm.sv --top sar_fsm
hierarchy -check -top sar_fsm
synth -top sar_fsm -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o fsm/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr fsm/sar_fsm.v
