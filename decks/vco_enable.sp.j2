* urchin_vco EN to OUT at {{ corner }}, vctrl {{ vctrl }} V, {{ points | length }} points
{% for line in models %}
{{ line }}
{% endfor %}

{{ netlist }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vctrl vctrl 0 {{ vctrl }}
ven en 0 pulse(0 {{ vdd }} {{ start }} 1p 1p 1 2)
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 1f

.control
save v(en) v(out)
{% for point in points %}

* slew {{ point.slew }}, load {{ point.load }}
alter cload c = {{ point.load_f }}
alter @ven[pulse] = [ 0 {{ vdd }} {{ start }} {{ point.ramp }} {{ point.ramp }} 1 2 ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% endfor %}
.endc
.end
