read_liberty -lib {{ cells }}
read_liberty -lib {{ macro }}
read_verilog {{ netlist }}
hierarchy -check -top {{ top }}
check -assert

# no cell outside the kit cells and the macro
select -assert-none t:*{% for cell in counts %} t:{{ cell }} %d{% endfor +%}

# every cell as often as the design needs
{% for cell, count in counts.items() %}
select -assert-count {{ count }} t:{{ cell }}
{% endfor %}
select -assert-count 1 c:{{ instance }} t:{{ macro_cell }} %i

write_json {{ json }}
