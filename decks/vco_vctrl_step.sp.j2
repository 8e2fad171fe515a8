* urchin_vco VCTRL charge over swing at {{ corner }}, {{ low }} V to {{ high }} V with EN high
{% for line in models %}
{{ line }}
{% endfor %}

{{ netlist }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vctrl vctrl 0 pwl(0 {{ low }} {{ up_at }} {{ low }} {{ up_end }} {{ high }} {{ down_at }} {{ high }} {{ down_end }} {{ low }})
ven en 0 pwl(0 0 {{ start }} 0 {{ enable_end }} {{ vdd }})
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {{ load }}

.control
save v(out) i(vctrl)
tran {{ step }} {{ stop }} 0 {{ step }}
.endc
.end
