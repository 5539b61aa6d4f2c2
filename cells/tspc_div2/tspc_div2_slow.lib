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
    cell_leakage_power : 12117.075;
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
      capacitance : 0.009079;
      clock : true;
      min_period : 0.2293;
      internal_power () {
          rise_power (energy_3) {
            values ("0.00000, 0.00000, 0.00000");
          }
          fall_power (energy_3) {
            values ("0.00947, 0.00915, 0.00880");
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
          values ("0.19361, 0.22910, 0.33041", \
            "0.23986, 0.27597, 0.37822", \
            "0.34904, 0.38595, 0.48871");
        }
        rise_transition (delay_3x3) {
          values ("0.05901, 0.09063, 0.21480", \
            "0.06072, 0.09238, 0.21601", \
            "0.06600, 0.09556, 0.21694");
        }
        cell_fall (delay_3x3) {
          values ("0.18731, 0.22139, 0.33299", \
            "0.23133, 0.26526, 0.37639", \
            "0.30820, 0.34175, 0.45289");
        }
        fall_transition (delay_3x3) {
          values ("0.04790, 0.08494, 0.22901", \
            "0.04801, 0.08484, 0.22898", \
            "0.04763, 0.08444, 0.22927");
        }
      }
      internal_power () {
        related_pin : "CLK";
          rise_power (energy_3x3) {
            values ("0.00746, 0.00755, 0.00768", \
            "0.00726, 0.00734, 0.00741", \
            "0.00695, 0.00698, 0.00319");
          }
          fall_power (energy_3x3) {
            values ("0.01333, 0.01343, 0.01360", \
            "0.01226, 0.01236, 0.01249", \
            "0.01179, 0.01189, 0.01172");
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
          values ("0.23978, 0.28319, 0.43691", \
            "0.28380, 0.32718, 0.48091", \
            "0.36039, 0.40377, 0.55749");
        }
        rise_transition (delay_3x3) {
          values ("0.03437, 0.08823, 0.30470", \
            "0.03429, 0.08821, 0.30470", \
            "0.03433, 0.08822, 0.30465");
        }
        cell_fall (delay_3x3) {
          values ("0.25630, 0.30787, 0.48850", \
            "0.30311, 0.35476, 0.53544", \
            "0.41322, 0.46487, 0.64566");
        }
        fall_transition (delay_3x3) {
          values ("0.03892, 0.09952, 0.34165", \
            "0.03906, 0.09962, 0.34167", \
            "0.03946, 0.09977, 0.34182");
        }
      }
    }
  }
}
