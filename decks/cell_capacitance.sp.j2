* {{ cell }} pin {{ related_pin }} capacitance at {{ corner }}, output unloaded
{% for line in models %}
{{ line }}
{% endfor %}

{{ subckt }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vin {{ related_pin | lower }} 0 pulse(0 {{ vdd }} {{ start }} {{ ramp }} {{ ramp }} {{ width }} {{ period }})
{% for name, level in side %}
v{{ name | lower }} {{ name | lower }} 0 {{ level }}
{% endfor %}
xdut {{ nodes | join(" ") }} {{ cell }}

.control
save v({{ related_pin | lower }}) i(vin)
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran charge_rise integ i(vin) from={{ start }} to={{ fall_at }}
meas tran charge_fall integ i(vin) from={{ fall_at }} to={{ end_at }}
.endc
.end
