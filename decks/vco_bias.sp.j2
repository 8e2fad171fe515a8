* urchin_vco bias branch at {{ corner }}, ring held by enable low
{% for line in models %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vctrl vctrl 0 {{ vctrl_start }}
ven en 0 0
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {{ load }}

.control
save v(vctrl) @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]
dc vctrl {{ vctrl_start }} {{ vctrl_stop }} {{ vctrl_step }}
.endc
.end
