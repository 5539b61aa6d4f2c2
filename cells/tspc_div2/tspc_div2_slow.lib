library (knip_tspc_div2_slow_1p08V_125C) {
  comment : "KNIP TSPC row cells: knip.liberty, ngspice on Magic R+C netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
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
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.7, 1.2");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.05");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.7, 1.2");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.05");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.3, 0.7, 1.2");
  }
  lu_table_template (constraint_5x5) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.3, 0.7, 1.2");
    index_2 ("0.02, 0.1, 0.3, 0.7, 1.2");
  }
  lu_table_template (mpw) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.3, 0.7, 1.2");
  }
  cell (tspc_div2) {
    area : 48.9888;
    cell_leakage_power : 1249.058;
    leakage_power () {
      value : 1480.610;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 622.818;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 1201.882;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 1690.923;
      when : "CLK&Q";
    }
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
      capacitance : 0.008870;
      max_transition : 1.2;
      clock : true;
      min_period : 0.2470;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.0855, 0.1, 0.3, 0.7, 1.2");
          values ("0.142500, 0.201700, 0.214000, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0354, 0.0439, 0.0487, 0.0513, 0.1, 0.3, 0.7, 1.2");
          values ("0.059000, 0.073200, 0.081100, 0.085500, 0.087900, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004535, 0.004487, 0.004313, 0.004105, 0.003912");
        }
      }
      internal_power () {
        when : "Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004248, 0.003908, 0.003616, 0.003471, 0.003575");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.200680, 0.230295, 0.273712, 0.357544, 0.481738", \
            "0.239093, 0.269347, 0.313564, 0.398324, 0.522966", \
            "0.320826, 0.351081, 0.395433, 0.480515, 0.605486", \
            "0.446999, 0.483583, 0.532931, 0.621959, 0.747544", \
            "0.541955, 0.587249, 0.645296, 0.740814, 0.869862");
        }
        rise_transition (delay_5x5) {
          values ("0.053869, 0.075747, 0.114172, 0.208159, 0.372655", \
            "0.055357, 0.077626, 0.116167, 0.209806, 0.373786", \
            "0.056412, 0.078873, 0.117421, 0.210672, 0.374293", \
            "0.075623, 0.096199, 0.130847, 0.217857, 0.376804", \
            "0.099265, 0.121254, 0.152807, 0.232412, 0.386573");
        }
        cell_fall (delay_5x5) {
          values ("0.190186, 0.214996, 0.256182, 0.345286, 0.488286", \
            "0.226261, 0.251067, 0.292083, 0.381070, 0.524093", \
            "0.289309, 0.314215, 0.355336, 0.444311, 0.587250", \
            "0.363628, 0.388347, 0.429149, 0.517592, 0.659899", \
            "0.423155, 0.448035, 0.489055, 0.577807, 0.720061");
        }
        fall_transition (delay_5x5) {
          values ("0.038726, 0.061687, 0.104751, 0.213629, 0.402165", \
            "0.038868, 0.061668, 0.104692, 0.213647, 0.402215", \
            "0.039241, 0.061951, 0.104820, 0.213719, 0.402275", \
            "0.039296, 0.061719, 0.104238, 0.212528, 0.401716", \
            "0.040424, 0.062659, 0.105062, 0.213104, 0.400726");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.007591, 0.007687, 0.007835, 0.007973, 0.008037", \
            "0.007538, 0.007628, 0.007766, 0.007910, 0.007985", \
            "0.007418, 0.007479, 0.007587, 0.007714, 0.007804", \
            "0.007327, 0.007342, 0.007405, 0.007502, 0.007589", \
            "0.007336, 0.007303, 0.007321, 0.007382, 0.007448");
        }
        fall_power (energy_5x5) {
          values ("0.009944, 0.010099, 0.010270, 0.010459, 0.010595", \
            "0.009520, 0.009666, 0.009826, 0.009996, 0.010122", \
            "0.009308, 0.009451, 0.009608, 0.009759, 0.009867", \
            "0.009308, 0.009439, 0.009585, 0.009743, 0.009844", \
            "0.009528, 0.009638, 0.009779, 0.009931, 0.010029");
        }
      }
    }
    pin (QB) {
      direction : "output";
      function : "IQN";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.266888, 0.294515, 0.344334, 0.465963, 0.667486", \
            "0.302938, 0.330546, 0.380426, 0.502191, 0.703841", \
            "0.366161, 0.393781, 0.443726, 0.565527, 0.767379", \
            "0.440206, 0.467808, 0.517715, 0.639453, 0.841198", \
            "0.500298, 0.527772, 0.577690, 0.699381, 0.901062");
        }
        rise_transition (delay_5x5) {
          values ("0.037570, 0.068641, 0.135443, 0.306730, 0.593174", \
            "0.037619, 0.068607, 0.135333, 0.306877, 0.593718", \
            "0.037627, 0.068619, 0.135377, 0.306690, 0.593727", \
            "0.037471, 0.068580, 0.135291, 0.306534, 0.593362", \
            "0.037687, 0.068587, 0.135455, 0.306804, 0.593371");
        }
        cell_fall (delay_5x5) {
          values ("0.297069, 0.329596, 0.388271, 0.530703, 0.766268", \
            "0.336934, 0.369538, 0.428258, 0.570709, 0.806329", \
            "0.419128, 0.451707, 0.510425, 0.652850, 0.888503", \
            "0.557543, 0.590406, 0.649258, 0.791774, 1.027660", \
            "0.671006, 0.704560, 0.763659, 0.906437, 1.142266");
        }
        fall_transition (delay_5x5) {
          values ("0.042732, 0.077893, 0.152495, 0.343918, 0.664799", \
            "0.043034, 0.078032, 0.152627, 0.343973, 0.664724", \
            "0.043162, 0.078176, 0.152682, 0.343977, 0.664670", \
            "0.045244, 0.079359, 0.153217, 0.344098, 0.664789", \
            "0.049005, 0.081701, 0.154259, 0.344428, 0.664904");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.009944, 0.010046, 0.010123, 0.010185, 0.010225", \
            "0.009520, 0.009618, 0.009700, 0.009765, 0.009809", \
            "0.009308, 0.009407, 0.009485, 0.009548, 0.009594", \
            "0.009308, 0.009400, 0.009476, 0.009539, 0.009582", \
            "0.009528, 0.009614, 0.009686, 0.009740, 0.009768");
        }
        fall_power (energy_5x5) {
          values ("0.007591, 0.007697, 0.007783, 0.007845, 0.007884", \
            "0.007538, 0.007643, 0.007730, 0.007793, 0.007830", \
            "0.007418, 0.007522, 0.007608, 0.007670, 0.007711", \
            "0.007327, 0.007420, 0.007505, 0.007575, 0.007624", \
            "0.007336, 0.007418, 0.007502, 0.007579, 0.007631");
        }
      }
    }
  }
}
