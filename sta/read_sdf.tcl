# the macro Liberty, a netlist of one u_vco and one SDF; urchin_ring.vco.sdf_read judges the reports
read_liberty $env(URCHIN_LIBERTY)
read_verilog $env(URCHIN_NETLIST)
link_design urchin_vco_top
read_sdf $env(URCHIN_SDF)
report_annotated_delay -cell -report_annotated
report_dcalc -from u_vco/EN -to u_vco/OUT -digits 6
