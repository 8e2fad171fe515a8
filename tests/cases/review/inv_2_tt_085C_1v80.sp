* sky130_fd_sc_hd__inv_2 A to Y delay and transition at tt_085C_1v80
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
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.temp 85
.options num_threads=1

vpwr vpwr 0 1.8
va0 a0 0 pwl(0 0 5e-10 0 5.83333e-10 1.8 3e-09 1.8 3.08333e-09 0)
x0 a0 0 0 vpwr vpwr y0 sky130_fd_sc_hd__inv_2
cload0 y0 0 5e-15
va1 a1 0 pwl(0 0 5e-10 0 1.33333e-09 1.8 3e-09 1.8 3.83333e-09 0)
x1 a1 0 0 vpwr vpwr y1 sky130_fd_sc_hd__inv_2
cload1 y1 0 5e-15
va2 a2 0 pwl(0 0 5e-10 0 5.83333e-10 1.8 3e-09 1.8 3.08333e-09 0)
x2 a2 0 0 vpwr vpwr y2 sky130_fd_sc_hd__inv_2
cload2 y2 0 5e-14
va3 a3 0 pwl(0 0 5e-10 0 1.33333e-09 1.8 3e-09 1.8 3.83333e-09 0)
x3 a3 0 0 vpwr vpwr y3 sky130_fd_sc_hd__inv_2
cload3 y3 0 5e-14

.meas tran fall_delay_0 trig v(a0) val=0.9 rise=1 targ v(y0) val=0.9 fall=1
.meas tran rise_delay_0 trig v(a0) val=0.9 fall=1 targ v(y0) val=0.9 rise=1
.meas tran fall_transition_0 trig v(y0) val=1.44 fall=1 targ v(y0) val=0.36 fall=1
.meas tran rise_transition_0 trig v(y0) val=0.36 rise=1 targ v(y0) val=1.44 rise=1
.meas tran fall_delay_1 trig v(a1) val=0.9 rise=1 targ v(y1) val=0.9 fall=1
.meas tran rise_delay_1 trig v(a1) val=0.9 fall=1 targ v(y1) val=0.9 rise=1
.meas tran fall_transition_1 trig v(y1) val=1.44 fall=1 targ v(y1) val=0.36 fall=1
.meas tran rise_transition_1 trig v(y1) val=0.36 rise=1 targ v(y1) val=1.44 rise=1
.meas tran fall_delay_2 trig v(a2) val=0.9 rise=1 targ v(y2) val=0.9 fall=1
.meas tran rise_delay_2 trig v(a2) val=0.9 fall=1 targ v(y2) val=0.9 rise=1
.meas tran fall_transition_2 trig v(y2) val=1.44 fall=1 targ v(y2) val=0.36 fall=1
.meas tran rise_transition_2 trig v(y2) val=0.36 rise=1 targ v(y2) val=1.44 rise=1
.meas tran fall_delay_3 trig v(a3) val=0.9 rise=1 targ v(y3) val=0.9 fall=1
.meas tran rise_delay_3 trig v(a3) val=0.9 fall=1 targ v(y3) val=0.9 rise=1
.meas tran fall_transition_3 trig v(y3) val=1.44 fall=1 targ v(y3) val=0.36 fall=1
.meas tran rise_transition_3 trig v(y3) val=0.36 rise=1 targ v(y3) val=1.44 rise=1

.control
tran 1p 5.5e-09 0 1p
.endc
.end
