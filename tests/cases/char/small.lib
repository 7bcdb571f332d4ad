/* Test Liberty for scl.verilog. Every table entry is unique, so the entry taken shows. */
library (small_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 300, 1000");
    index_2 ("1, 5, 10");
  }
  cell (scl_buf_1) {
    area : 48.384;
    pin (A) { direction : input; capacitance : 3.1; }
    pin (A_N) { direction : input; capacitance : 3.2; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("111, 112, 113", \
                  "121, 122, 222.5", \
                  "131, 132, 133");
        }
        cell_fall (delay_template) {
          values ("211, 212, 213", "221, 222, 333.5", "231, 232, 233");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("11, 12, 13", "21, 22, 22.25", "31, 32, 33");
        }
        cell_fall (delay_template) {
          values ("11, 12, 13", "21, 22, 33.25", "31, 32, 33");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (VBN) { direction : inout; is_analog : true; }
  }
  cell (scl_tap) {
    area : 4.8384;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
  }
}
