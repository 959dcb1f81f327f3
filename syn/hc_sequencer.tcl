# Synthesis of the sequencer onto sg13g2_stdcell, for the transistor-level power bench
yosys -import
set liberty $::env(LIBERTY)
set out $::env(OUT)

read_slang rtl/hc_sequencer.sv --top hc_sequencer
synth -top hc_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
tee -o $out/hc_sequencer.stat stat -liberty $liberty
write_verilog -noattr $out/hc_sequencer.syn.v

