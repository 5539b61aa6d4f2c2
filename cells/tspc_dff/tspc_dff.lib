library (knip_tspc_dff_typ_1p20V_25C) {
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
  operating_conditions (knip_tspc_dff_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : knip_tspc_dff_typ_1p20V_25C;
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
  cell (tspc_dff) {
    area : 43.5456;
    cell_leakage_power : 8899.499;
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
      capacitance : 0.007493;
      clock : true;
      min_period : 0.1821;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00343, 0.00286, 0.00355");
          }
          fall_power (energy_3) {
            values ("0.01125, 0.01112, 0.01153");
          }
      }
    }
    pin (D) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.003287;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.00310, -0.06410", \
            "0.08590, -0.00780");
        }
        fall_constraint (constraint_2x2) {
          values ("0.03910, 0.08590", \
            "0.09060, 0.14220");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.01560, 0.08590", \
            "-0.06880, 0.03440");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.03590, -0.07810", \
            "-0.07340, -0.12500");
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
          values ("0.07970, 0.09844, 0.15950", \
            "0.11919, 0.13803, 0.19933", \
            "0.17721, 0.19841, 0.26115");
        }
        rise_transition (delay_3x3) {
          values ("0.03039, 0.05166, 0.13676", \
            "0.03159, 0.05245, 0.13705", \
            "0.04248, 0.06018, 0.14063");
        }
        cell_fall (delay_3x3) {
          values ("0.10241, 0.12115, 0.18679", \
            "0.13940, 0.15813, 0.22367", \
            "0.18678, 0.20563, 0.27126");
        }
        fall_transition (delay_3x3) {
          values ("0.02663, 0.04907, 0.13797", \
            "0.02671, 0.04920, 0.13800", \
            "0.02730, 0.04953, 0.13820");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00316, 0.00328, 0.00345", \
            "0.00340, 0.00347, 0.00366", \
            "0.00259, 0.00263, 0.00276");
          }
          fall_power (energy_3x3) {
            values ("0.00789, 0.00802, 0.00821", \
            "0.00750, 0.00761, 0.00777", \
            "0.00685, 0.00697, 0.00714");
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
          values ("0.13361, 0.16128, 0.25930", \
            "0.17064, 0.19828, 0.29631", \
            "0.21813, 0.24579, 0.34383");
        }
        rise_transition (delay_3x3) {
          values ("0.02202, 0.05667, 0.19654", \
            "0.02194, 0.05670, 0.19653", \
            "0.02206, 0.05671, 0.19658");
        }
        cell_fall (delay_3x3) {
          values ("0.11519, 0.14569, 0.25158", \
            "0.15489, 0.18540, 0.29134", \
            "0.21565, 0.24656, 0.35275");
        }
        fall_transition (delay_3x3) {
          values ("0.02309, 0.05873, 0.20167", \
            "0.02316, 0.05875, 0.20167", \
            "0.02436, 0.05932, 0.20177");
        }
      }
    }
  }
}
