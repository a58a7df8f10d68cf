yosys read_verilog multiplier.v
yosys synth -top multiplier -flatten
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -D 1000 -liberty $::env(LIBERTY)
yosys opt_clean
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr $::env(OUT)/multiplier.v
