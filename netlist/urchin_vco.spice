* urchin_vco: five-stage current-starved ring oscillator with enable
* widths and lengths in um (the kit models set scale=1u)

.param w_bias_n=2 l_bias_n=0.3
.param w_bias_p=4 l_bias_p=0.3
.param w_source_n=2 l_source_n=0.3
.param w_source_p=4 l_source_p=0.3
.param w_switch_n=0.8 w_switch_p=1.6 l_switch=0.15
.param w_buffer1_n=0.65 w_buffer1_p=1.3
.param w_buffer2_n=2 w_buffer2_p=4 l_buffer=0.15

.subckt urchin_vco_stage in out VPWR VGND bp VCTRL
xsource_p up bp VPWR VPWR sky130_fd_pr__pfet_01v8 w={w_source_p} l={l_source_p}
xswitch_p out in up VPWR sky130_fd_pr__pfet_01v8 w={w_switch_p} l={l_switch}
xswitch_n out in dn VGND sky130_fd_pr__nfet_01v8 w={w_switch_n} l={l_switch}
xsource_n dn VCTRL VGND VGND sky130_fd_pr__nfet_01v8 w={w_source_n} l={l_source_n}
.ends urchin_vco_stage

.subckt urchin_vco VPWR VGND VCTRL EN OUT
* bias mirror
xbias_n bp VCTRL VGND VGND sky130_fd_pr__nfet_01v8 w={w_bias_n} l={l_bias_n}
xbias_p bp bp VPWR VPWR sky130_fd_pr__pfet_01v8 w={w_bias_p} l={l_bias_p}

* enable gate and loop inverter
xgate EN ring5 VGND VGND VPWR VPWR gate sky130_fd_sc_hd__nand2_1
xloop gate VGND VGND VPWR VPWR ring0 sky130_fd_sc_hd__inv_2

* ring
xstage1 ring0 ring1 VPWR VGND bp VCTRL urchin_vco_stage
xstage2 ring1 ring2 VPWR VGND bp VCTRL urchin_vco_stage
xstage3 ring2 ring3 VPWR VGND bp VCTRL urchin_vco_stage
xstage4 ring3 ring4 VPWR VGND bp VCTRL urchin_vco_stage
xstage5 ring4 ring5 VPWR VGND bp VCTRL urchin_vco_stage

* output buffers
xbuffer1_n mid ring5 VGND VGND sky130_fd_pr__nfet_01v8 w={w_buffer1_n} l={l_buffer}
xbuffer1_p mid ring5 VPWR VPWR sky130_fd_pr__pfet_01v8 w={w_buffer1_p} l={l_buffer}
xbuffer2_n OUT mid VGND VGND sky130_fd_pr__nfet_01v8 w={w_buffer2_n} l={l_buffer}
xbuffer2_p OUT mid VPWR VPWR sky130_fd_pr__pfet_01v8 w={w_buffer2_p} l={l_buffer}
.ends urchin_vco
