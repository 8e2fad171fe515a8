* {{ cell }} {{ related_pin }} to {{ pin }} at {{ corner }}, {{ points | length }} points
{% for line in models %}
{{ line }}
{% endfor %}

{{ subckt }}

.temp {{ temp }}
.options num_threads=1

vpwr vpwr 0 {{ vdd }}
vin {{ related_pin | lower }} 0 pulse(0 {{ vdd }} 0 1p 1p 1n 1)
{% for name, level in side %}
v{{ name | lower }} {{ name | lower }} 0 {{ level }}
{% endfor %}
xdut {{ nodes | join(" ") }} {{ cell }}
cload {{ pin | lower }} 0 1f

.control
save v({{ related_pin | lower }}) v({{ pin | lower }}) i(vpwr)
set curplot = new
set table = $curplot
{% for name in figures %}
let {{ name }} = vector({{ points | length }})
{% endfor %}
{% for point in points %}

* slew {{ point.slew }}, load {{ point.load }}
alter cload c = {{ point.load_f }}
alter @vin[pulse] = [ 0 {{ vdd }} {{ point.start }} {{ point.ramp }} {{ point.ramp }} {{ point.width }} {{ point.period }} ]
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
* a measure that finds no crossing leaves {{ not_measured }}
{% for name in measured %}
let {{ name }} = {{ not_measured }}
{% endfor %}
meas tran delay_in_rise trig v({{ related_pin | lower }}) val={{ levels.in_rise }} rise=1 targ v({{ pin | lower }}) val={{ levels.out_after_rise }} {{ after_rise }}=1
meas tran delay_in_fall trig v({{ related_pin | lower }}) val={{ levels.in_fall }} fall=1 targ v({{ pin | lower }}) val={{ levels.out_after_fall }} {{ after_fall }}=1
meas tran slew_rise trig v({{ pin | lower }}) val={{ levels.rise_lower }} rise=1 targ v({{ pin | lower }}) val={{ levels.rise_upper }} rise=1
meas tran slew_fall trig v({{ pin | lower }}) val={{ levels.fall_upper }} fall=1 targ v({{ pin | lower }}) val={{ levels.fall_lower }} fall=1
meas tran out_start find v({{ pin | lower }}) at={{ point.start }}
meas tran out_high_input find v({{ pin | lower }}) at={{ point.fall_at }}
meas tran out_end find v({{ pin | lower }}) at={{ point.end_at }}
meas tran charge_first integ i(vpwr) from={{ point.start }} to={{ point.fall_at }}
meas tran charge_second integ i(vpwr) from={{ point.fall_at }} to={{ point.end_at }}
meas tran tail_first integ i(vpwr) from={{ point.first_tail }} to={{ point.fall_at }}
meas tran tail_second integ i(vpwr) from={{ point.second_tail }} to={{ point.end_at }}
{% set index = loop.index0 %}
{% for name in figures %}
let {$table}.{{ name }}[{{ index }}] = {{ name }}
{% endfor %}
destroy $curplot
setplot $table
{% endfor %}
.endc
.end
