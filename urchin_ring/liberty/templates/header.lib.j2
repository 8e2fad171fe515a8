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
