* urchin_vco EN charge over swing at {{ corner }}, vctrl {{ vctrl }} V, {{ cycles | length }} cycles
{% for line in models %}
{{ line }}
{% endfor %}

{{ netlist }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vctrl vctrl 0 {{ vctrl }}
{% if drive == "ramp" %}
ven en 0 pwl(0 0{% for cycle in cycles %} {{ cycle.rise_at }} 0 {{ cycle.rise_end }} {{ vdd }} {{ cycle.fall_at }} {{ vdd }} {{ cycle.fall_end }} 0{% endfor %})
{% else %}
* a constant current each way, and a large resistor that sets the node at the operating point
ren en 0 1g
ien 0 en pwl(0 0{% for cycle in cycles %} {{ cycle.rise_at }} 0 {{ cycle.rise_on }} {{ current }} {{ cycle.rise_off }} {{ current }} {{ cycle.rise_end }} 0 {{ cycle.fall_at }} 0 {{ cycle.fall_on }} -{{ current }} {{ cycle.fall_off }} -{{ current }} {{ cycle.fall_end }} 0{% endfor %})
{% endif %}
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {{ load }}

.control
save v(en){{ " i(ven)" if drive == "ramp" else "" }}
tran {{ step }} {{ stop }} 0 {{ step }}
.endc
.end
