/* a made-up cell whose cell_rise corners all differ in each grid cell, for the datasheet's library column */
library (lookup) {
  delay_model : "table_lookup";
  lu_table_template (t3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (nocell_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t3x3) {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 7, 8", "9, 4, 11");
        }
      }
    }
  }
}
