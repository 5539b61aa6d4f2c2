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
    cell_leakage_power : 8675.150;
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
      capacitance : 0.007733;
      clock : true;
      min_period : 0.1846;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00311, 0.00256, 0.00329");
          }
          fall_power (energy_3) {
            values ("0.01074, 0.01064, 0.01105");
          }
      }
    }
    pin (D) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.003383;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.00780, -0.06410", \
            "0.05780, -0.01720");
        }
        fall_constraint (constraint_2x2) {
          values ("0.04840, 0.09530", \
            "0.10940, 0.15620");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.02030, 0.08590", \
            "-0.04060, 0.03910");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.04060, -0.08750", \
            "-0.09220, -0.13910");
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
          values ("0.07878, 0.09690, 0.15750", \
            "0.11779, 0.13605, 0.19686", \
            "0.17391, 0.19422, 0.25635");
        }
        rise_transition (delay_3x3) {
          values ("0.03177, 0.05307, 0.13818", \
            "0.03305, 0.05388, 0.13842", \
            "0.04310, 0.06106, 0.14168");
        }
        cell_fall (delay_3x3) {
          values ("0.10557, 0.12388, 0.18923", \
            "0.13996, 0.15830, 0.22356", \
            "0.18313, 0.20159, 0.26695");
        }
        fall_transition (delay_3x3) {
          values ("0.02846, 0.05095, 0.13965", \
            "0.02858, 0.05100, 0.13966", \
            "0.02897, 0.05130, 0.13984");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00352, 0.00361, 0.00373", \
            "0.00375, 0.00381, 0.00396", \
            "0.00294, 0.00296, 0.00306");
          }
          fall_power (energy_3x3) {
            values ("0.00860, 0.00868, 0.00883", \
            "0.00832, 0.00840, 0.00853", \
            "0.00772, 0.00780, 0.00794");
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
          values ("0.13938, 0.16694, 0.26497", \
            "0.17382, 0.20134, 0.29939", \
            "0.21710, 0.24462, 0.34269");
        }
        rise_transition (delay_3x3) {
          values ("0.02431, 0.05892, 0.19870", \
            "0.02418, 0.05895, 0.19868", \
            "0.02433, 0.05893, 0.19868");
        }
        cell_fall (delay_3x3) {
          values ("0.11698, 0.14730, 0.25318", \
            "0.15618, 0.18652, 0.29245", \
            "0.21474, 0.24538, 0.35153");
        }
        fall_transition (delay_3x3) {
          values ("0.02534, 0.06098, 0.20387", \
            "0.02554, 0.06106, 0.20388", \
            "0.02651, 0.06152, 0.20396");
        }
      }
    }
  }
}
