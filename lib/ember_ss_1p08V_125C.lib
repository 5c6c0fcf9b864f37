/* Written by `python -m ember.char` from the cells of ember/cells; do not edit. */

library (ember_ss_1p08V_125C) {
  comment : "ember-carry standard cells for IHP SG13G2, characterised in ngspice";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 0.8;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ember_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ember_ss_1p08V_125C;
  lu_table_template (ember_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
    index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
  }
  power_lut_template (ember_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
    index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
  }
  cell (ember_inv_1) {
    area : 4.8384;
    cell_leakage_power : 325.052;
    leakage_power () {
      value : 146.509;
      when : "!A";
    }
    leakage_power () {
      value : 503.595;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00319221;
      rise_capacitance : 0.00319108;
      fall_capacitance : 0.00319333;
      max_transition : 0.8;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.075;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ember_delay_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.0358829, 0.0527588, 0.0816151, 0.154739, 0.336549", \
            "0.0550898, 0.0780179, 0.106939, 0.1802, 0.362218", \
            "0.0765748, 0.112806, 0.152892, 0.227167, 0.409263", \
            "0.101977, 0.157079, 0.218921, 0.317981, 0.500654", \
            "0.131959, 0.212694, 0.306601, 0.45907, 0.684162" \
          );
        }
        rise_transition (ember_delay_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.0199672, 0.0412005, 0.0816374, 0.18564, 0.445639", \
            "0.0338776, 0.0489218, 0.0830474, 0.185638, 0.445636", \
            "0.0548961, 0.0749859, 0.100879, 0.188259, 0.445623", \
            "0.0861154, 0.117308, 0.151568, 0.219856, 0.447556", \
            "0.133749, 0.182632, 0.23583, 0.320617, 0.498481" \
          );
        }
        cell_fall (ember_delay_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.0339725, 0.0481077, 0.072147, 0.133054, 0.284579", \
            "0.0528563, 0.073589, 0.0982616, 0.159281, 0.31095", \
            "0.0751175, 0.107983, 0.144267, 0.20761, 0.359269", \
            "0.102968, 0.153373, 0.209574, 0.299269, 0.453196", \
            "0.138461, 0.213398, 0.299436, 0.438098, 0.641604" \
          );
        }
        fall_transition (ember_delay_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.0162939, 0.0321576, 0.0637463, 0.144987, 0.348098", \
            "0.0294771, 0.0408743, 0.0659554, 0.144992, 0.348096", \
            "0.0493983, 0.0659776, 0.0853647, 0.149349, 0.348102", \
            "0.0798531, 0.1061, 0.134236, 0.184369, 0.352652", \
            "0.127405, 0.169719, 0.214302, 0.283613, 0.411385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ember_energy_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.00328178, 0.00340998, 0.0035075, 0.00357696, 0.00360566", \
            "0.00323555, 0.00330219, 0.00339926, 0.00350032, 0.00358022", \
            "0.00331375, 0.00331508, 0.00333319, 0.00343642, 0.00352435", \
            "0.00354373, 0.00345967, 0.00340284, 0.00340798, 0.00348815", \
            "0.00412849, 0.0039121, 0.00375333, 0.00360079, 0.00352762" \
          );
        }
        fall_power (ember_energy_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "-0.000353497, -0.000216586, -0.000135582, -5.67581e-05, -2.90153e-05", \
            "-0.00042105, -0.000334539, -0.000228549, -0.00013052, -5.37128e-05", \
            "-0.000363493, -0.000351584, -0.000296618, -0.000191548, -0.000101573", \
            "-0.000105946, -0.000187681, -0.000234531, -0.000213684, -0.000134785", \
            "0.00050906, 0.000296746, 0.000134184, -1.80991e-05, -8.14526e-05" \
          );
        }
      }
    }
  }
  cell (ember_tap) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
  }
}
