library (${name}) {
  delay_model : table_lookup;
  time_unit : "${time_unit}";
  capacitive_load_unit (1, pf);
  current_unit : "1mA";
  voltage_unit : "1V";
  nom_voltage : ${vdd};
  slew_derate_from_library : ${derate};
  slew_lower_threshold_pct_rise : ${lower};
  slew_upper_threshold_pct_rise : ${upper};
  input_threshold_pct_rise : ${threshold};
  output_threshold_pct_rise : ${threshold};
  slew_lower_threshold_pct_fall : ${lower};
  slew_upper_threshold_pct_fall : ${upper};
  input_threshold_pct_fall : ${threshold};
  output_threshold_pct_fall : ${threshold};
  operating_conditions ("${corner}") {
    voltage : ${oc_voltage};
    process : 1.0;
    temperature : 25.0;
  }
  default_operating_conditions : "${corner}";
  lu_table_template (del_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("${slews}");
    index_2 ("${loads}");
  }
  output_current_template (ccs_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
${cells}}
