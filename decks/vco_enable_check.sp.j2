* urchin_vco EN to OUT at {{ corner }}, vctrl {{ vctrl }} V, slew {{ slew }}, load {{ load }}: direct run of the own check
{% for line in models %}
{{ line }}
{% endfor %}

{{ netlist }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vctrl vctrl 0 {{ vctrl }}
ven en 0 pwl(0 0 {{ start }} 0 {{ ramp_end }} {{ vdd }})
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {{ load_f }}

.control
save v(en) v(out)
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran out_rest find v(out) at={{ start }}
meas tran t_en when v(en)={{ levels.in_rise }} rise=1
meas tran t_fall when v(out)={{ levels.out_fall }} fall=1
meas tran t_rise when v(out)={{ levels.out_rise }} rise=1
meas tran fall_transition trig v(out) val={{ levels.fall_upper }} fall=1 targ v(out) val={{ levels.fall_lower }} fall=1
meas tran rise_transition trig v(out) val={{ levels.rise_lower }} rise=1 targ v(out) val={{ levels.rise_upper }} rise=1
.endc
.end
