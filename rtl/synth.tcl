yosys -import

set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang -D SYNTHESIS $::env(SOURCE) --top giro_cal
hierarchy -check -top giro_cal
synth -top giro_cal -flatten

# MAPPING TO KIT CELLS

# Scan flops, delay cells and the clock gates are kept out of the mapping.
# The one clock gate in the design is instantiated by the RTL.
dfflibmap -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dfrbp_2
abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_*lgcp*
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $::env(OUTPUT).stat stat -liberty $liberty

write_json $::env(OUTPUT).json
write_verilog -noattr $::env(OUTPUT).v
