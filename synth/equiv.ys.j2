# the cell Liberty is read without -lib so that every cell has its function, and the macro is the logic stand-in

# source
read_liberty {{ cells }}
read_verilog {{ stand_in }}
read_verilog {{ design }}
hierarchy -check -top {{ top }}
flatten
rename {{ top }} gold
design -stash gold

# mapped netlist
read_liberty {{ cells }}
read_verilog {{ stand_in }}
read_verilog {{ netlist }}
hierarchy -check -top {{ top }}
flatten
rename {{ top }} gate
design -stash gate

# signals of the same name
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_status -assert

# every output, which also fails on a port of one side only
design -reset
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -timeout {{ timeout }} miter
