* urchin_vco VCTRL capacitance by AC analysis at {{ corner }}, {{ vctrl }} V with EN low
{% for line in models %}
{{ line }}
{% endfor %}

{{ netlist }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vctrl vctrl 0 dc {{ vctrl }} ac 1
ven en 0 0
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {{ load }}

.control
save i(vctrl)
ac lin 1 {{ frequency }} {{ frequency }}
.endc
.end
