/* {{ library }}: written by {{ command }} from the project's own ngspice runs of the kit's {{ netlist }} netlists */
library ("{{ library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ header.time_unit }}";
    voltage_unit : "{{ header.voltage_unit }}";
    current_unit : "{{ header.current_unit }}";
    leakage_power_unit : "{{ header.leakage_power_unit }}";
    capacitive_load_unit ({{ header.capacitive_load_unit[0] | number }}, "{{ header.capacitive_load_unit[1] }}");
    input_threshold_pct_rise : {{ header.input_threshold_pct_rise | number }};
    input_threshold_pct_fall : {{ header.input_threshold_pct_fall | number }};
    output_threshold_pct_rise : {{ header.output_threshold_pct_rise | number }};
    output_threshold_pct_fall : {{ header.output_threshold_pct_fall | number }};
    slew_lower_threshold_pct_rise : {{ header.slew_lower_threshold_pct_rise | number }};
    slew_lower_threshold_pct_fall : {{ header.slew_lower_threshold_pct_fall | number }};
    slew_upper_threshold_pct_rise : {{ header.slew_upper_threshold_pct_rise | number }};
    slew_upper_threshold_pct_fall : {{ header.slew_upper_threshold_pct_fall | number }};
    slew_derate_from_library : {{ header.slew_derate_from_library | number }};
    default_max_transition : {{ header.default_max_transition | number }};
    nom_process : {{ header.nom_process | number }};
    nom_temperature : {{ header.nom_temperature | number }};
    nom_voltage : {{ header.nom_voltage | number }};
    operating_conditions ("{{ header.operating_conditions }}") {
        process : {{ header.process | number }};
        temperature : {{ header.temperature | number }};
        voltage : {{ header.voltage | number }};
        tree_type : "{{ header.tree_type }}";
    }
    default_operating_conditions : "{{ header.operating_conditions }}";
{% for name, volts in voltage_map %}
    voltage_map ("{{ name }}", {{ volts | number }});
{% endfor %}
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
