* urchin_vco transient at {{ corner }}, vctrl {{ vctrl }} V
{% for line in models %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vctrl vctrl 0 {{ vctrl }}
ven en 0 pwl(0 0 {{ enable_at }} 0 {{ enable_at + enable_ramp }} {{ vdd }})
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {{ load }}

.control
save time v(out) i(vpwr) @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]
tran {{ print_step }} {{ stop }} 0 {{ max_step }}
.endc
.end
