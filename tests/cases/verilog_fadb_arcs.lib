/* ember_fadb_1 with one side-state arc and one default arc per pin and output, for tests/test_writers.py */
library (verilog_fadb_arcs) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (ember_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.0966");
    index_2 ("0.001, 0.005");
  }
  cell (ember_fadb_1) {
    area : 32.2560;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : output;
      function : "A^B^CI";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&!CI";
        sdf_cond : "!B&!CI";
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.941");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.932");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.121");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.112");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&!CI";
        sdf_cond : "A&!CI";
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.943");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.934");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.123");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.114");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.915");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.907");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.095");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.087");
        }
      }
    }
    pin (CO) {
      direction : output;
      function : "(A*B)+(CI*(A^B))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!CI";
        sdf_cond : "B&!CI";
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.924");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.918");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.104");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.098");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&CI";
        sdf_cond : "!A&CI";
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.926");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.917");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.106");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.097");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        sdf_cond : "A&!B";
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.903");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.899");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.083");
        }
        cell_fall (ember_delay_2x2) {
          index_1 ("0.04, 0.0966");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, 0.079");
        }
      }
    }
  }
}
