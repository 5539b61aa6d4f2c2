library (knip_tspc_div2_slow_1p08V_125C) {
  comment : "KNIP TSPC row cells, characterised by knip.liberty with ngspice on Magic R+C netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  operating_conditions (knip_tspc_div2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : knip_tspc_div2_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.12, 0.4");
    index_2 ("0.001, 0.006, 0.025");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.12, 0.4");
    index_2 ("0.001, 0.006, 0.025");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.12, 0.4");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.4");
    index_2 ("0.02, 0.4");
  }
  cell (tspc_div2) {
    area : 43.5456;
    cell_leakage_power : 12824.128;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (CLK) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.008444;
      clock : true;
      min_period : 0.2555;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00000, 0.00000, 0.00000");
          }
          fall_power (energy_3) {
            values ("0.00762, 0.00751, 0.00738");
          }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      max_capacitance : 0.025;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.17037, 0.20367, 0.30296", \
            "0.21506, 0.24879, 0.34873", \
            "0.32150, 0.35662, 0.45740");
        }
        rise_transition (delay_3x3) {
          values ("0.05992, 0.09129, 0.21595", \
            "0.06127, 0.09262, 0.21682", \
            "0.06773, 0.09682, 0.21801");
        }
        cell_fall (delay_3x3) {
          values ("0.19074, 0.22332, 0.33345", \
            "0.23496, 0.26747, 0.37751", \
            "0.30531, 0.33788, 0.44820");
        }
        fall_transition (delay_3x3) {
          values ("0.05019, 0.08667, 0.23158", \
            "0.05025, 0.08668, 0.23161", \
            "0.05054, 0.08701, 0.23195");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00752, 0.00759, 0.00767", \
            "0.00735, 0.00740, 0.00744", \
            "0.00715, 0.00717, 0.00436");
          }
          fall_power (energy_3x3) {
            values ("0.01337, 0.01344, 0.01354", \
            "0.01271, 0.01278, 0.01287", \
            "0.01244, 0.01251, 0.01233");
          }
      }
    }
    pin (QB) {
      direction : "output";
      function : "IQN";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      max_capacitance : 0.025;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.24712, 0.29028, 0.44398", \
            "0.29132, 0.33449, 0.48818", \
            "0.36169, 0.40486, 0.55858");
        }
        rise_transition (delay_3x3) {
          values ("0.03772, 0.09162, 0.30799", \
            "0.03772, 0.09162, 0.30799", \
            "0.03775, 0.09160, 0.30799");
        }
        cell_fall (delay_3x3) {
          values ("0.23705, 0.28824, 0.46876", \
            "0.28217, 0.33341, 0.51396", \
            "0.39000, 0.44127, 0.62194");
        }
        fall_transition (delay_3x3) {
          values ("0.04247, 0.10315, 0.34534", \
            "0.04267, 0.10325, 0.34535", \
            "0.04308, 0.10342, 0.34540");
        }
      }
    }
  }
}
