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
    cell_leakage_power : 10855.342;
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
      capacitance : 0.008732;
      clock : true;
      min_period : 0.1591;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00000, 0.00000, 0.00000");
          }
          fall_power (energy_3) {
            values ("0.00954, 0.00942, 0.00938");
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
          values ("0.10842, 0.12974, 0.19338", \
            "0.14971, 0.17121, 0.23520", \
            "0.23029, 0.25465, 0.32115");
        }
        rise_transition (delay_3x3) {
          values ("0.03924, 0.05974, 0.14095", \
            "0.04020, 0.06048, 0.14145", \
            "0.05114, 0.06884, 0.14511");
        }
        cell_fall (delay_3x3) {
          values ("0.12332, 0.14321, 0.20912", \
            "0.15845, 0.17831, 0.24419", \
            "0.20348, 0.22341, 0.28934");
        }
        fall_transition (delay_3x3) {
          values ("0.03177, 0.05351, 0.13999", \
            "0.03192, 0.05347, 0.13998", \
            "0.03217, 0.05373, 0.14007");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00940, 0.00948, 0.00963", \
            "0.00914, 0.00919, 0.00933", \
            "0.00898, 0.00899, 0.00899");
          }
          fall_power (energy_3x3) {
            values ("0.01645, 0.01655, 0.01671", \
            "0.01558, 0.01568, 0.01582", \
            "0.01572, 0.01582, 0.01598");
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
          values ("0.15801, 0.18565, 0.28374", \
            "0.19314, 0.22077, 0.31886", \
            "0.23823, 0.26587, 0.36398");
        }
        rise_transition (delay_3x3) {
          values ("0.02472, 0.05900, 0.19867", \
            "0.02464, 0.05906, 0.19865", \
            "0.02475, 0.05900, 0.19868");
        }
        cell_fall (delay_3x3) {
          values ("0.14852, 0.17912, 0.28525", \
            "0.19004, 0.22068, 0.32682", \
            "0.27314, 0.30406, 0.41043");
        }
        fall_transition (delay_3x3) {
          values ("0.02624, 0.06143, 0.20396", \
            "0.02623, 0.06146, 0.20397", \
            "0.02735, 0.06195, 0.20407");
        }
      }
    }
  }
}
