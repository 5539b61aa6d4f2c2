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
    cell_leakage_power : 1357.129;
    leakage_power () {
      value : 1604.720;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 728.615;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 1310.178;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 1785.002;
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
      capacitance : 0.008866;
      max_transition : 1.2;
      clock : true;
      min_period : 0.2470;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.0632, 0.0737, 0.0772, 0.0784, 0.1, 0.3, 0.7, 1.2");
          values ("0.105400, 0.122900, 0.128600, 0.130700, 0.131400, 0.166700, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0358, 0.0445, 0.0493, 0.0518, 0.1, 0.3, 0.7, 1.2");
          values ("0.059700, 0.074100, 0.082100, 0.086400, 0.088700, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004534, 0.004487, 0.004313, 0.004105, 0.003913");
        }
      }
      internal_power () {
        when : "Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004247, 0.003908, 0.003616, 0.003471, 0.003575");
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
          values ("0.200671, 0.230286, 0.273689, 0.357537, 0.481741", \
            "0.239111, 0.269384, 0.313529, 0.398324, 0.522970", \
            "0.320831, 0.351029, 0.395417, 0.480470, 0.605457", \
            "0.447000, 0.483592, 0.532930, 0.621947, 0.747524", \
            "0.541932, 0.587128, 0.645296, 0.740827, 0.869836");
        }
        rise_transition (delay_5x5) {
          values ("0.053883, 0.075789, 0.114145, 0.208143, 0.372747", \
            "0.055467, 0.077628, 0.116135, 0.209807, 0.373784", \
            "0.056463, 0.078821, 0.117396, 0.210699, 0.374136", \
            "0.075651, 0.096241, 0.130853, 0.217875, 0.376891", \
            "0.099284, 0.121312, 0.152801, 0.232436, 0.386371");
        }
        cell_fall (delay_5x5) {
          values ("0.190195, 0.214999, 0.256181, 0.345290, 0.488258", \
            "0.226246, 0.251065, 0.292088, 0.381057, 0.524051", \
            "0.289299, 0.314236, 0.355369, 0.444319, 0.587228", \
            "0.363636, 0.388332, 0.429153, 0.517599, 0.659930", \
            "0.423184, 0.448046, 0.489094, 0.577744, 0.720077");
        }
        fall_transition (delay_5x5) {
          values ("0.038735, 0.061687, 0.104761, 0.213622, 0.402143", \
            "0.038851, 0.061724, 0.104730, 0.213649, 0.402196", \
            "0.039155, 0.061953, 0.104840, 0.213729, 0.402252", \
            "0.039300, 0.061729, 0.104241, 0.212512, 0.401701", \
            "0.040424, 0.062653, 0.105058, 0.213137, 0.400759");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.008175, 0.010019, 0.013664, 0.022553, 0.037198", \
            "0.008122, 0.009961, 0.013597, 0.022490, 0.037145", \
            "0.008002, 0.009811, 0.013416, 0.022293, 0.036964", \
            "0.007910, 0.009674, 0.013237, 0.022080, 0.036748", \
            "0.007919, 0.009634, 0.013154, 0.021963, 0.036609");
        }
        fall_power (energy_5x5) {
          values ("0.010527, 0.012433, 0.016103, 0.025039, 0.039757", \
            "0.010102, 0.012001, 0.015660, 0.024576, 0.039286", \
            "0.009891, 0.011784, 0.015441, 0.024338, 0.039027", \
            "0.009891, 0.011769, 0.015417, 0.024322, 0.039005", \
            "0.010111, 0.011971, 0.015612, 0.024513, 0.039189");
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
          values ("0.266903, 0.294528, 0.344370, 0.465949, 0.667619", \
            "0.302950, 0.330582, 0.380451, 0.502187, 0.703768", \
            "0.366117, 0.393755, 0.443759, 0.565569, 0.767269", \
            "0.440215, 0.467788, 0.517704, 0.639532, 0.841269", \
            "0.500326, 0.527870, 0.577739, 0.699387, 0.901084");
        }
        rise_transition (delay_5x5) {
          values ("0.037536, 0.068661, 0.135435, 0.306827, 0.593788", \
            "0.037601, 0.068633, 0.135428, 0.306870, 0.593376", \
            "0.037524, 0.068607, 0.135444, 0.306738, 0.593559", \
            "0.037450, 0.068575, 0.135289, 0.306849, 0.593709", \
            "0.037687, 0.068586, 0.135456, 0.306802, 0.593346");
        }
        cell_fall (delay_5x5) {
          values ("0.297074, 0.329583, 0.388257, 0.530693, 0.766238", \
            "0.336956, 0.369543, 0.428210, 0.570702, 0.806401", \
            "0.419124, 0.451708, 0.510367, 0.652903, 0.888474", \
            "0.557543, 0.590406, 0.649247, 0.791802, 1.027605", \
            "0.670989, 0.704663, 0.763665, 0.906437, 1.142260");
        }
        fall_transition (delay_5x5) {
          values ("0.042763, 0.077841, 0.152529, 0.343931, 0.664688", \
            "0.043019, 0.078045, 0.152636, 0.343973, 0.664809", \
            "0.043174, 0.078169, 0.152675, 0.343971, 0.664659", \
            "0.045246, 0.079361, 0.153205, 0.344075, 0.664782", \
            "0.049005, 0.081701, 0.154260, 0.344478, 0.664903");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.010527, 0.012378, 0.015955, 0.024765, 0.039387", \
            "0.010102, 0.011955, 0.015530, 0.024345, 0.038971", \
            "0.009891, 0.011738, 0.015316, 0.024130, 0.038749", \
            "0.009891, 0.011732, 0.015308, 0.024119, 0.038743", \
            "0.010111, 0.011949, 0.015520, 0.024320, 0.038929");
        }
        fall_power (energy_5x5) {
          values ("0.008175, 0.010028, 0.013615, 0.022424, 0.037043", \
            "0.008122, 0.009976, 0.013561, 0.022372, 0.036990", \
            "0.008002, 0.009854, 0.013440, 0.022251, 0.036872", \
            "0.007910, 0.009753, 0.013336, 0.022156, 0.036784", \
            "0.007919, 0.009751, 0.013335, 0.022159, 0.036792");
        }
      }
    }
  }
}
