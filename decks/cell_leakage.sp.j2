* {{ cell }} leakage at {{ corner }}, {{ states | length }} input states
{% for line in models %}
{{ line }}
{% endfor %}

{{ subckt }}

.temp {{ temp }}
.options num_threads=1
* the default gmin of 1e-12 S adds about 1.8 pA a junction at 1.8 V, more than a stacked-off state leaks
.options gmin=1e-18

vpwr vpwr 0 {{ vdd }}
{% for pin in inputs %}
v{{ pin }} {{ pin }} 0 0
{% endfor %}
xdut {{ nodes | join(" ") }} {{ cell }}

.control
set curplot = new
set table = $curplot
let power = vector({{ states | length }})
{% for pin in outputs %}
let out_{{ pin }} = vector({{ states | length }})
{% endfor %}
{% for state in states %}
{% set index = loop.index0 %}

* {{ state.when }}
{% for pin, level in state.levels %}
alter v{{ pin }} dc = {{ level }}
{% endfor %}
op
let {$table}.power[{{ index }}] = -i(vpwr) * {{ vdd }}
{% for pin in outputs %}
let {$table}.out_{{ pin }}[{{ index }}] = v({{ pin }})
{% endfor %}
destroy $curplot
setplot $table
{% endfor %}
.endc
.end
