library (x) {
  lu_table_template (t) {
    variable_1 : ${var1};
    variable_2 : ${var2};
    index_1 ("${index_1}");
    index_2 ("${index_2}");
  }
  cell_rise (t) {
    values (${values});
  }
}
