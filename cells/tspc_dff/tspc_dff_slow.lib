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
    cell_leakage_power : 10097.752;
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
      capacitance : 0.007222;
      clock : true;
      min_period : 0.3005;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00285, 0.00233, 0.00242");
          }
          fall_power (energy_3) {
            values ("0.00893, 0.00878, 0.00875");
          }
      }
    }
    pin (D) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.003121;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.00780, -0.09690", \
            "0.11410, -0.01250");
        }
        fall_constraint (constraint_2x2) {
          values ("0.05780, 0.14690", \
            "0.15160, 0.23130");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.02030, 0.12340", \
            "-0.09220, 0.04370");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.05000, -0.13910", \
            "-0.12970, -0.20940");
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
          values ("0.12383, 0.15310, 0.24847", \
            "0.16729, 0.19673, 0.29249", \
            "0.25596, 0.28721, 0.38465");
        }
        rise_transition (delay_3x3) {
          values ("0.04589, 0.07885, 0.20955", \
            "0.04687, 0.07977, 0.21001", \
            "0.05558, 0.08602, 0.21237");
        }
        cell_fall (delay_3x3) {
          values ("0.15728, 0.18838, 0.29840", \
            "0.20225, 0.23329, 0.34309", \
            "0.27701, 0.30816, 0.41828");
        }
        fall_transition (delay_3x3) {
          values ("0.04218, 0.08023, 0.22848", \
            "0.04235, 0.08026, 0.22851", \
            "0.04284, 0.08066, 0.22893");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00252, 0.00262, 0.00272", \
            "0.00284, 0.00291, 0.00301", \
            "0.00257, 0.00262, 0.00157");
          }
          fall_power (energy_3x3) {
            values ("0.00644, 0.00653, 0.00665", \
            "0.00620, 0.00628, 0.00638", \
            "0.00596, 0.00605, 0.00598");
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
          values ("0.20811, 0.25134, 0.40494", \
            "0.25312, 0.29634, 0.44994", \
            "0.32798, 0.37118, 0.52482");
        }
        rise_transition (delay_3x3) {
          values ("0.03376, 0.08799, 0.30466", \
            "0.03369, 0.08799, 0.30466", \
            "0.03360, 0.08798, 0.30468");
        }
        cell_fall (delay_3x3) {
          values ("0.18282, 0.23397, 0.41416", \
            "0.22658, 0.27776, 0.45798", \
            "0.31741, 0.36878, 0.54925");
        }
        fall_transition (delay_3x3) {
          values ("0.03757, 0.09885, 0.34151", \
            "0.03768, 0.09890, 0.34151", \
            "0.03833, 0.09928, 0.34158");
        }
      }
    }
  }
}
