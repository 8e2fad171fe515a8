* urchin_vco bias NMOS current with EN low at tt_027C_1v80
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "../../../netlist/urchin_vco.spice"
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.temp 27
.options num_threads=1

vpwr vpwr 0 1.8
vctrl vctrl 0 0.4
ven en 0 0
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 20f

.control
save v(vctrl) v(out) @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]
dc vctrl 0.4 0.9 0.5
print v(vctrl) v(out) @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]
.endc
.end
