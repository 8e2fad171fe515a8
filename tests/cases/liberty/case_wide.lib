/* header only, with 10/90 rising and 30/70 falling slews and a derate of 0.5 */
library (case_wide) {
    time_unit : "1ns";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (10, ff);
    default_max_transition : 0.8;
    operating_conditions (case_slow) {
        voltage : 1600;
        process : 1.2;
        temperature : -40;
        tree_type : worst_case_tree;
    }
    voltage_map (VPWR, 1600);
    driver_model : ramp;
    input_threshold_pct_rise : 40;
    input_threshold_pct_fall : 60;
    output_threshold_pct_rise : 45;
    output_threshold_pct_fall : 55;
    slew_lower_threshold_pct_rise : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_fall : 70;
    slew_derate_from_library : 0.5;
    nom_voltage : 1600;
    nom_temperature : -40;
    nom_process : 1.2;
}
