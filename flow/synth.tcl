# Baciq sequencer: synthesis to the kit's sg13g2 standard cells (typical Liberty), for the modulator deck and the
# flow. Run from the project root by `make seq` (yosys -c flow/synth.tcl; the Liberty path comes in SG13G2_LIB).
yosys -import
set lib $::env(SG13G2_LIB)
read_liberty -lib $lib
read_slang rtl/baciq_seq.sv
synth -top baciq_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o build/seq/stat.txt stat -liberty $lib
write_verilog -noattr build/seq/baciq_seq.v
write_json build/seq/baciq_seq.json
