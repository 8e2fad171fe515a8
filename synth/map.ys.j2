# kit cells and macro as blackboxes
read_liberty -lib {{ cells }}
read_liberty -lib {{ macro }}
read_verilog {{ design }}
hierarchy -check -top {{ top }}

synth -flatten -top {{ top }}
abc -liberty {{ cells }}
opt_clean
check -assert

write_verilog -noattr {{ netlist }}
