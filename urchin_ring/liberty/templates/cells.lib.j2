/* {{ library }}: written by {{ command }} from the project's own ngspice runs of the kit's {{ netlist }} netlists */
library ("{{ library }}") {
{% include "header.lib.j2" %}
{% for cell in cells %}

    lu_table_template ("{{ cell.template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ cell.index_1 | numbers }}");
        index_2 ("{{ cell.index_2 | numbers }}");
    }

    power_lut_template ("{{ cell.power_template }}") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ cell.index_1 | numbers }}");
        index_2 ("{{ cell.index_2 | numbers }}");
    }
{% endfor %}
{% for cell in cells %}

    cell ("{{ cell.name }}") {
        area : {{ cell.area | number }};
        cell_leakage_power : {{ cell.cell_leakage_power | number }};
{% for group in cell.leakage_power %}
        leakage_power () {
            when : "{{ group.when }}";
            value : {{ group.value | number }};
        }
{% endfor %}
{% if cell.footprint %}
        cell_footprint : "{{ cell.footprint }}";
{% endif %}
{% for pg in cell.pg_pins %}
        pg_pin ("{{ pg.name }}") {
            pg_type : "{{ pg.type }}";
            voltage_name : "{{ pg.name }}";
        }
{% endfor %}
{% for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            related_power_pin : "{{ cell.power }}";
            related_ground_pin : "{{ cell.ground }}";
            capacitance : {{ pin.capacitance | number }};
            rise_capacitance : {{ pin.rise_capacitance | number }};
            fall_capacitance : {{ pin.fall_capacitance | number }};
            max_transition : {{ header.default_max_transition | number }};
        }
{% endfor %}
{% for pin in cell.outputs %}
        pin ("{{ pin.name }}") {
            direction : "output";
            function : "{{ pin.function }}";
            related_power_pin : "{{ cell.power }}";
            related_ground_pin : "{{ cell.ground }}";
            max_capacitance : {{ pin.max_capacitance | number }};
            max_transition : {{ header.default_max_transition | number }};
{% for group in pin.internal_power %}
            internal_power () {
                related_pin : "{{ group.related_pin }}";
{% for table in group.tables %}
                {{ table.name }} ("{{ cell.power_template }}") {
                    index_1 ("{{ cell.index_1 | numbers }}");
                    index_2 ("{{ cell.index_2 | numbers }}");
                    values ({{ table.rows | rows }});
                }
{% endfor %}
            }
{% endfor %}
{% for timing in pin.timing %}
            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : "{{ timing.timing_sense }}";
                timing_type : "{{ timing.timing_type }}";
{% for table in timing.tables %}
                {{ table.name }} ("{{ cell.template }}") {
                    index_1 ("{{ cell.index_1 | numbers }}");
                    index_2 ("{{ cell.index_2 | numbers }}");
                    values ({{ table.rows | rows }});
                }
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
    }
{% endfor %}
}
