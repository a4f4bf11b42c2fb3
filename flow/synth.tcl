# ==================================================================================================
# flow/synth.tcl -- synthesis of tiq5_logic for the gate-level test
# ==================================================================================================
# Synthesis of tiq5_logic onto sg13g2_stdcell (typical library), for the logic bench's
# gate-level test. Run by benches/logic.sh: `yosys -c flow/synth.tcl` with LIB (the kit's
# typical Liberty) and OUT (the build folder) in the environment.
yosys -import
set lib $::env(LIB)
set out $::env(OUT)
read_liberty -lib $lib
read_slang rtl/tiq5_encoder.sv rtl/tiq5_gray2bin.sv rtl/tiq5_logic.sv --top tiq5_logic
hierarchy -check -top tiq5_logic
synth -top tiq5_logic -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o $out/stat.txt stat -liberty $lib
write_json $out/tiq5_logic.json
write_verilog -noattr $out/tiq5_logic.v
