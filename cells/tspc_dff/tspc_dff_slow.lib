library (knip_tspc_dff_slow_1p08V_125C) {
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
  operating_conditions (knip_tspc_dff_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : knip_tspc_dff_slow_1p08V_125C;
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
  cell (tspc_dff) {
    area : 43.5456;
    cell_leakage_power : 9542.846;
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
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.007472;
      clock : true;
      min_period : 0.3046;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00253, 0.00211, 0.00222");
          }
          fall_power (energy_3) {
            values ("0.00851, 0.00838, 0.00836");
          }
      }
    }
    pin (D) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.003218;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.01250, -0.09690", \
            "0.08130, -0.02660");
        }
        fall_constraint (constraint_2x2) {
          values ("0.06720, 0.16090", \
            "0.17030, 0.25470");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.02970, 0.12810", \
            "-0.05470, 0.05780");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.05940, -0.14840", \
            "-0.15310, -0.22810");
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
          values ("0.12228, 0.15054, 0.24521", \
            "0.16525, 0.19368, 0.28869", \
            "0.25178, 0.28189, 0.37852");
        }
        rise_transition (delay_3x3) {
          values ("0.04815, 0.08103, 0.21178", \
            "0.04906, 0.08184, 0.21216", \
            "0.05733, 0.08779, 0.21443");
        }
        cell_fall (delay_3x3) {
          values ("0.16309, 0.19358, 0.30315", \
            "0.20632, 0.23676, 0.34616", \
            "0.27420, 0.30477, 0.41445");
        }
        fall_transition (delay_3x3) {
          values ("0.04539, 0.08333, 0.23131", \
            "0.04554, 0.08341, 0.23133", \
            "0.04594, 0.08376, 0.23170");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00286, 0.00293, 0.00300", \
            "0.00309, 0.00314, 0.00321", \
            "0.00283, 0.00286, 0.00179");
          }
          fall_power (energy_3x3) {
            values ("0.00700, 0.00707, 0.00716", \
            "0.00683, 0.00689, 0.00696", \
            "0.00658, 0.00664, 0.00655");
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
          values ("0.21823, 0.26130, 0.41492", \
            "0.26148, 0.30454, 0.45816", \
            "0.32947, 0.37253, 0.52617");
        }
        rise_transition (delay_3x3) {
          values ("0.03729, 0.09148, 0.30800", \
            "0.03731, 0.09148, 0.30800", \
            "0.03730, 0.09150, 0.30802");
        }
        cell_fall (delay_3x3) {
          values ("0.18575, 0.23660, 0.41677", \
            "0.22898, 0.27985, 0.46005", \
            "0.31749, 0.36852, 0.54896");
        }
        fall_transition (delay_3x3) {
          values ("0.04144, 0.10265, 0.34524", \
            "0.04154, 0.10269, 0.34525", \
            "0.04215, 0.10302, 0.34530");
        }
      }
    }
  }
}
