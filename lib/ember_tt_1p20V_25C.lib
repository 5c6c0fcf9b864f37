/* Written by `python -m ember.char` from the cells of ember/cells; do not edit. */

library (ember_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ember_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ember_tt_1p20V_25C;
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
    cell_leakage_power : 49.0228;
    leakage_power () {
      value : 40.945;
      when : "!A";
    }
    leakage_power () {
      value : 57.1007;
      when : "A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00331961;
      rise_capacitance : 0.00331829;
      fall_capacitance : 0.00332092;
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
            "0.0272928, 0.0391143, 0.0575149, 0.104242, 0.220265", \
            "0.0398855, 0.0596468, 0.0818825, 0.128572, 0.244711", \
            "0.0532045, 0.0831472, 0.117389, 0.173514, 0.289603", \
            "0.0684546, 0.111357, 0.162189, 0.246524, 0.376872", \
            "0.0857449, 0.145569, 0.21849, 0.343757, 0.535516" \
          );
        }
        rise_transition (ember_delay_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.0166869, 0.0278399, 0.0525602, 0.119815, 0.28796", \
            "0.0290639, 0.0411715, 0.0593122, 0.12002, 0.287955", \
            "0.04538, 0.0638278, 0.0848467, 0.132657, 0.287967", \
            "0.0690599, 0.09692, 0.128349, 0.180367, 0.306384", \
            "0.106291, 0.146753, 0.194114, 0.27163, 0.392412" \
          );
        }
        cell_fall (ember_delay_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.0256537, 0.0357355, 0.0501484, 0.0866777, 0.177433", \
            "0.0387366, 0.0561063, 0.0754629, 0.112317, 0.203142", \
            "0.0535139, 0.0803197, 0.110497, 0.159295, 0.250313", \
            "0.0717303, 0.111076, 0.15664, 0.230985, 0.34207", \
            "0.0949034, 0.150997, 0.21786, 0.330151, 0.498804" \
          );
        }
        fall_transition (ember_delay_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.0136691, 0.0211384, 0.0383924, 0.0873786, 0.210005", \
            "0.0248758, 0.0342126, 0.0464331, 0.0882526, 0.21", \
            "0.0405336, 0.0551746, 0.0713389, 0.103301, 0.210804", \
            "0.0639148, 0.0868046, 0.111641, 0.151524, 0.234626", \
            "0.101291, 0.135947, 0.174604, 0.235695, 0.326808" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ember_energy_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "0.00406622, 0.0041901, 0.00432137, 0.00443387, 0.00452126", \
            "0.00412899, 0.00413988, 0.0042111, 0.00432316, 0.00446562", \
            "0.00444176, 0.00433715, 0.004269, 0.00430593, 0.00438853", \
            "0.00517743, 0.00491088, 0.00468636, 0.00450226, 0.00444756", \
            "0.00685678, 0.00634291, 0.00588899, 0.0053532, 0.00489745" \
          );
        }
        fall_power (ember_energy_5x5) {
          index_1 ("0.04, 0.0966, 0.2, 0.4, 0.8");
          index_2 ("0.001, 0.005, 0.012, 0.03, 0.075");
          values ( \
            "-0.000639012, -0.000480994, -0.000373183, -0.000228864, -0.000183557", \
            "-0.000612918, -0.000567529, -0.000471844, -0.000348472, -0.000219799", \
            "-0.000344183, -0.000429596, -0.000449255, -0.000383403, -0.000282954", \
            "0.000392444, 0.00012997, -7.51315e-05, -0.000221353, -0.000240552", \
            "0.00205863, 0.00153388, 0.00107501, 0.000559438, 0.000159165" \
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
