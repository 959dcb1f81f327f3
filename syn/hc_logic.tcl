# Synthesis of the logic (sequencer and window counter) onto sg13g2_stdcell
yosys -import
set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/hc_sequencer.sv rtl/hc_window.sv rtl/hc_logic.sv --top hc_logic
synth -top hc_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/hc_logic.stat stat -liberty $liberty
write_verilog -noattr $out/hc_logic.syn.v
