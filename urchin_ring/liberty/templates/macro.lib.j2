/* {{ library }}: written by {{ command }} from the project's own ngspice runs of netlist/urchin_vco.spice at VCTRL {{ vctrl | number }} V */
library ("{{ library }}") {
{% include "header.lib.j2" %}

    lu_table_template ("{{ table_template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ index_1 | numbers }}");
        index_2 ("{{ index_2 | numbers }}");
    }

    cell ("{{ cell }}") {
        /* area: {{ area_basis }} */
        area : {{ area | number }};
        dont_touch : true;
        dont_use : true;
{% for pg in pg_pins %}
        pg_pin ("{{ pg.name }}") {
            pg_type : "{{ pg.type }}";
            voltage_name : "{{ pg.name }}";
        }
{% endfor %}
{% for pin in inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            related_power_pin : "{{ power }}";
            related_ground_pin : "{{ ground }}";
            capacitance : {{ pin.capacitance | number }};
            rise_capacitance : {{ pin.rise_capacitance | number }};
            fall_capacitance : {{ pin.fall_capacitance | number }};
{% if pin.max_transition is not none %}
            max_transition : {{ pin.max_transition | number }};
{% endif %}
        }
{% endfor %}
        pin ("{{ output.name }}") {
            direction : "output";
            related_power_pin : "{{ power }}";
            related_ground_pin : "{{ ground }}";
            max_capacitance : {{ output.max_capacitance | number }};
            max_transition : {{ header.default_max_transition | number }};
{% for timing in output.timing %}
            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : "{{ timing.timing_sense }}";
                timing_type : "combinational";
{% for table in timing.tables %}
                {{ table.name }} ("{{ table_template }}") {
                    index_1 ("{{ index_1 | numbers }}");
                    index_2 ("{{ index_2 | numbers }}");
                    values ({{ table.rows | rows }});
                }
{% endfor %}
            }
{% endfor %}
        }
    }
}
