library (knip_tspc_div2_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (knip_tspc_div2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : knip_tspc_div2_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 9692.945;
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
      capacitance : 0.009139;
      clock : true;
      min_period : 0.1371;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00000, 0.00000, 0.00000");
          }
          fall_power (energy_3) {
            values ("0.01175, 0.01134, 0.01101");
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
          values ("0.12266, 0.14537, 0.21033", \
            "0.16409, 0.18701, 0.25242", \
            "0.24853, 0.27449, 0.34322");
        }
        rise_transition (delay_3x3) {
          values ("0.03879, 0.05934, 0.14022", \
            "0.03971, 0.06029, 0.14088", \
            "0.05064, 0.06890, 0.14535");
        }
        cell_fall (delay_3x3) {
          values ("0.12138, 0.14225, 0.20916", \
            "0.15772, 0.17854, 0.24517", \
            "0.20800, 0.22868, 0.29474");
        }
        fall_transition (delay_3x3) {
          values ("0.03065, 0.05260, 0.13858", \
            "0.03067, 0.05256, 0.13854", \
            "0.03067, 0.05227, 0.13767");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00931, 0.00943, 0.00963", \
            "0.00896, 0.00904, 0.00923", \
            "0.00864, 0.00865, 0.00865");
          }
          fall_power (energy_3x3) {
            values ("0.01624, 0.01638, 0.01662", \
            "0.01491, 0.01504, 0.01523", \
            "0.01478, 0.01490, 0.01509");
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
          values ("0.15367, 0.18150, 0.27960", \
            "0.19005, 0.21782, 0.31594", \
            "0.24029, 0.26805, 0.36616");
        }
        rise_transition (delay_3x3) {
          values ("0.02257, 0.05686, 0.19659", \
            "0.02250, 0.05688, 0.19657", \
            "0.02252, 0.05685, 0.19652");
        }
        cell_fall (delay_3x3) {
          values ("0.16036, 0.19121, 0.29740", \
            "0.20204, 0.23293, 0.33917", \
            "0.28905, 0.32027, 0.42676");
        }
        fall_transition (delay_3x3) {
          values ("0.02405, 0.05922, 0.20179", \
            "0.02425, 0.05933, 0.20181", \
            "0.02540, 0.05989, 0.20197");
        }
      }
    }
  }
}
