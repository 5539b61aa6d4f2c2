library (knip_tspc_dff_typ_1p20V_25C) {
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
  cell (tspc_dff) {
    area : 48.9888;
    cell_leakage_power : 286.712;
    leakage_power () {
      value : 244.392;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 304.724;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 192.165;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 275.891;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 403.781;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 301.109;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 310.326;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 261.311;
      when : "CLK&D&Q";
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
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.007459;
      max_transition : 1.2;
      clock : true;
      min_period : 0.1975;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.0403, 0.0503, 0.0553, 0.0577, 0.1, 0.3, 0.7, 1.2");
          values ("0.067100, 0.083900, 0.092200, 0.096200, 0.098200, 0.166700, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0271, 0.0309, 0.0328, 0.0338, 0.1, 0.3, 0.7, 1.2");
          values ("0.045200, 0.051500, 0.054700, 0.056400, 0.057300, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("0.008812, 0.008321, 0.008673, 0.010121, 0.012630");
        }
        fall_power (energy_5) {
          values ("0.006153, 0.005891, 0.006111, 0.007163, 0.008698");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("0.001627, 0.001735, 0.001794, 0.001791, 0.001791");
        }
        fall_power (energy_5) {
          values ("-0.000954, -0.001120, -0.001249, -0.001367, -0.001494");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004399, 0.004151, 0.004170, 0.004474, 0.005332");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004867, 0.004718, 0.004577, 0.004517, 0.004610");
        }
      }
    }
    pin (D) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.003281;
      max_transition : 1.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_5x5) {
          values ("0.005910, -0.018480, -0.039780, -0.052610, -0.059180", \
            "0.038890, 0.008340, -0.017830, -0.033030, -0.041950", \
            "0.086430, 0.050790, 0.011250, -0.007700, -0.018870", \
            "0.147160, 0.106790, 0.046230, 0.018770, 0.004130", \
            "0.201060, 0.154220, 0.077350, 0.037160, 0.018840");
        }
        fall_constraint (constraint_5x5) {
          values ("0.061480, 0.088350, 0.132420, 0.166580, 0.182120", \
            "0.089750, 0.114520, 0.156010, 0.190110, 0.205370", \
            "0.128840, 0.148630, 0.188980, 0.225350, 0.241560", \
            "0.165380, 0.178860, 0.214220, 0.253860, 0.273400", \
            "0.192640, 0.203520, 0.236330, 0.274720, 0.295970");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_5x5) {
          values ("0.022670, 0.054720, 0.091240, 0.123120, 0.144310", \
            "0.002810, 0.036970, 0.073320, 0.103620, 0.124850", \
            "-0.024310, 0.018080, 0.061150, 0.088320, 0.107520", \
            "-0.057510, -0.004300, 0.057980, 0.084900, 0.101640", \
            "-0.082950, -0.022020, 0.064750, 0.093350, 0.107620");
        }
        fall_constraint (constraint_5x5) {
          values ("-0.038280, -0.059760, -0.080360, -0.064710, 0.001070", \
            "-0.060160, -0.079390, -0.100240, -0.085340, -0.017810", \
            "-0.079260, -0.098490, -0.122840, -0.112940, -0.047660", \
            "-0.088860, -0.110590, -0.134690, -0.130790, -0.069760", \
            "-0.099860, -0.124340, -0.146190, -0.144290, -0.089760");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          values ("0.000936, 0.000844, 0.000797, 0.000774, 0.000766");
        }
        fall_power (energy_5) {
          values ("0.000666, 0.000627, 0.000615, 0.000608, 0.000603");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("0.004722, 0.004480, 0.004653, 0.005452, 0.006661");
        }
        fall_power (energy_5) {
          values ("0.004560, 0.004419, 0.004457, 0.004956, 0.005989");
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
          values ("0.088374, 0.103501, 0.127698, 0.178127, 0.256520", \
            "0.120960, 0.136148, 0.160460, 0.211139, 0.289697", \
            "0.180549, 0.197936, 0.223841, 0.275616, 0.354231", \
            "0.234896, 0.258228, 0.289803, 0.344652, 0.423900", \
            "0.254450, 0.283764, 0.323298, 0.385175, 0.465070");
        }
        rise_transition (delay_5x5) {
          values ("0.026466, 0.040159, 0.065868, 0.129532, 0.238682", \
            "0.027093, 0.040855, 0.066605, 0.129996, 0.239276", \
            "0.035491, 0.047864, 0.071607, 0.132222, 0.239929", \
            "0.052955, 0.066254, 0.086864, 0.140341, 0.243722", \
            "0.071430, 0.087579, 0.109157, 0.154382, 0.249043");
        }
        cell_fall (delay_5x5) {
          values ("0.106290, 0.120038, 0.143442, 0.196055, 0.281091", \
            "0.136980, 0.150729, 0.174139, 0.226741, 0.311792", \
            "0.178218, 0.192018, 0.215524, 0.268261, 0.353504", \
            "0.221368, 0.235265, 0.258823, 0.311534, 0.396587", \
            "0.253579, 0.267787, 0.291566, 0.344338, 0.429314");
        }
        fall_transition (delay_5x5) {
          values ("0.020825, 0.034401, 0.060939, 0.127824, 0.241536", \
            "0.020927, 0.034502, 0.061023, 0.127807, 0.241544", \
            "0.021287, 0.034779, 0.061190, 0.128077, 0.241813", \
            "0.022224, 0.035442, 0.061578, 0.128023, 0.241703", \
            "0.023887, 0.036776, 0.062385, 0.128314, 0.241715");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.008178, 0.010495, 0.015009, 0.025970, 0.044038", \
            "0.008054, 0.010330, 0.014807, 0.025770, 0.043861", \
            "0.007983, 0.010189, 0.014606, 0.025546, 0.043654", \
            "0.008080, 0.010186, 0.014525, 0.025403, 0.043493", \
            "0.008287, 0.010273, 0.014526, 0.025320, 0.043373");
        }
        fall_power (energy_5x5) {
          values ("0.010396, 0.012769, 0.017304, 0.028305, 0.046437", \
            "0.010000, 0.012361, 0.016885, 0.027869, 0.045990", \
            "0.009934, 0.012277, 0.016795, 0.027777, 0.045887", \
            "0.010294, 0.012605, 0.017109, 0.028095, 0.046207", \
            "0.011040, 0.013330, 0.017821, 0.028806, 0.046922");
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
          values ("0.150582, 0.168131, 0.199966, 0.277542, 0.406101", \
            "0.181276, 0.198845, 0.230718, 0.308370, 0.437031", \
            "0.222663, 0.240259, 0.272128, 0.349831, 0.478522", \
            "0.266203, 0.283710, 0.315563, 0.393151, 0.521762", \
            "0.299255, 0.316719, 0.348452, 0.425969, 0.554457");
        }
        rise_transition (delay_5x5) {
          values ("0.023303, 0.043590, 0.086885, 0.197825, 0.382855", \
            "0.023316, 0.043586, 0.086926, 0.197871, 0.383145", \
            "0.023353, 0.043632, 0.086919, 0.197820, 0.382957", \
            "0.023508, 0.043670, 0.086902, 0.197703, 0.383151", \
            "0.023589, 0.043745, 0.087043, 0.197737, 0.383055");
        }
        cell_fall (delay_5x5) {
          values ("0.141884, 0.161343, 0.195942, 0.279535, 0.417931", \
            "0.174826, 0.194296, 0.228903, 0.312509, 0.450932", \
            "0.239399, 0.258966, 0.293680, 0.377408, 0.515923", \
            "0.308022, 0.328251, 0.363138, 0.446972, 0.585421", \
            "0.343613, 0.364940, 0.400245, 0.484197, 0.622801");
        }
        fall_transition (delay_5x5) {
          values ("0.025083, 0.045980, 0.089979, 0.202969, 0.392600", \
            "0.025236, 0.046003, 0.090041, 0.203014, 0.392608", \
            "0.025929, 0.046505, 0.090242, 0.203028, 0.392653", \
            "0.028966, 0.048365, 0.091121, 0.203314, 0.392565", \
            "0.033457, 0.051378, 0.092718, 0.203830, 0.392723");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.010396, 0.012687, 0.017106, 0.027974, 0.046009", \
            "0.010000, 0.012290, 0.016708, 0.027577, 0.045612", \
            "0.009934, 0.012217, 0.016633, 0.027496, 0.045525", \
            "0.010294, 0.012568, 0.016974, 0.027833, 0.045846", \
            "0.011040, 0.013308, 0.017709, 0.028559, 0.046579");
        }
        fall_power (energy_5x5) {
          values ("0.008178, 0.010474, 0.014892, 0.025747, 0.043772", \
            "0.008054, 0.010348, 0.014766, 0.025624, 0.043650", \
            "0.007983, 0.010264, 0.014684, 0.025554, 0.043591", \
            "0.008080, 0.010342, 0.014760, 0.025650, 0.043692", \
            "0.008287, 0.010527, 0.014940, 0.025830, 0.043890");
        }
      }
    }
  }
}
