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
    cell_leakage_power : 171.417;
    leakage_power () {
      value : 110.590;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 169.717;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 63.801;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 158.941;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 275.924;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 223.592;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 188.385;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 180.386;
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
      capacitance : 0.007495;
      max_transition : 1.2;
      clock : true;
      min_period : 0.1955;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.0429, 0.0543, 0.0599, 0.0625, 0.1, 0.3, 0.7, 1.2");
          values ("0.071500, 0.090500, 0.099800, 0.104200, 0.106400, 0.166700, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0271, 0.0309, 0.0329, 0.034, 0.1, 0.3, 0.7, 1.2");
          values ("0.045200, 0.051500, 0.054800, 0.056600, 0.057600, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("0.008812, 0.008321, 0.008672, 0.010119, 0.012629");
        }
        fall_power (energy_5) {
          values ("0.006153, 0.005891, 0.006111, 0.007162, 0.008697");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004866, 0.004717, 0.004578, 0.004517, 0.004610");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("0.001567, 0.001680, 0.001750, 0.001779, 0.001789");
        }
        fall_power (energy_5) {
          values ("-0.001528, -0.001670, -0.001738, -0.001763, -0.001773");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.004395, 0.004147, 0.004167, 0.004472, 0.005332");
        }
      }
    }
    pin (D) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.003283;
      max_transition : 1.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_5x5) {
          values ("0.005860, -0.018560, -0.039860, -0.052640, -0.059180", \
            "0.038840, 0.008240, -0.017940, -0.033120, -0.041990", \
            "0.086350, 0.050670, 0.011100, -0.007680, -0.018940", \
            "0.147070, 0.106620, 0.046000, 0.018640, 0.004180", \
            "0.200930, 0.154130, 0.077160, 0.037120, 0.018910");
        }
        fall_constraint (constraint_5x5) {
          values ("0.061490, 0.088400, 0.132440, 0.166600, 0.182150", \
            "0.089850, 0.114530, 0.156250, 0.190090, 0.205360", \
            "0.128880, 0.148630, 0.188990, 0.225330, 0.241550", \
            "0.165400, 0.178870, 0.214170, 0.253810, 0.273420", \
            "0.192740, 0.203560, 0.236360, 0.274810, 0.295960");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_5x5) {
          values ("0.022790, 0.054850, 0.091420, 0.123220, 0.144450", \
            "0.002940, 0.037120, 0.073520, 0.103760, 0.124900", \
            "-0.024080, 0.018320, 0.061400, 0.088550, 0.107530", \
            "-0.057230, -0.003920, 0.058750, 0.085170, 0.101660", \
            "-0.082690, -0.021640, 0.065270, 0.093670, 0.107700");
        }
        fall_constraint (constraint_5x5) {
          values ("-0.003290, -0.028850, -0.024300, 0.027000, 0.116710", \
            "0.007090, -0.032970, -0.037920, 0.014630, 0.108340", \
            "0.005320, -0.034990, -0.052690, -0.005640, 0.086320", \
            "-0.009950, -0.043760, -0.059710, -0.018660, 0.068300", \
            "-0.017240, -0.047550, -0.061250, -0.028950, 0.049760");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          values ("0.000936, 0.000844, 0.000796, 0.000773, 0.000765");
        }
        fall_power (energy_5) {
          values ("0.000666, 0.000627, 0.000615, 0.000608, 0.000603");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("0.004722, 0.004480, 0.004652, 0.005451, 0.006662");
        }
        fall_power (energy_5) {
          values ("0.004560, 0.004419, 0.004457, 0.004955, 0.005988");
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
          values ("0.088349, 0.103494, 0.127691, 0.178129, 0.256509", \
            "0.120947, 0.136140, 0.160453, 0.211138, 0.289656", \
            "0.180565, 0.197913, 0.223837, 0.275593, 0.354208", \
            "0.234901, 0.258219, 0.289818, 0.344655, 0.423865", \
            "0.254406, 0.283733, 0.323310, 0.385191, 0.465049");
        }
        rise_transition (delay_5x5) {
          values ("0.026476, 0.040138, 0.065876, 0.129532, 0.238709", \
            "0.027092, 0.040857, 0.066585, 0.129997, 0.239068", \
            "0.035398, 0.047853, 0.071608, 0.132259, 0.239930", \
            "0.052943, 0.066242, 0.086873, 0.140342, 0.243668", \
            "0.071568, 0.087613, 0.109110, 0.154364, 0.249048");
        }
        cell_fall (delay_5x5) {
          values ("0.106432, 0.120150, 0.143503, 0.196075, 0.281084", \
            "0.137165, 0.150886, 0.174226, 0.226769, 0.311795", \
            "0.178436, 0.192175, 0.215621, 0.268291, 0.353471", \
            "0.221478, 0.235327, 0.258890, 0.311540, 0.396592", \
            "0.253556, 0.267835, 0.291641, 0.344360, 0.429337");
        }
        fall_transition (delay_5x5) {
          values ("0.020854, 0.034396, 0.060946, 0.127820, 0.241536", \
            "0.020958, 0.034500, 0.061003, 0.127818, 0.241542", \
            "0.021285, 0.034780, 0.061192, 0.128087, 0.241810", \
            "0.022214, 0.035451, 0.061576, 0.128026, 0.241702", \
            "0.023879, 0.036777, 0.062384, 0.128345, 0.241736");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.007458, 0.007615, 0.007808, 0.007970, 0.008038", \
            "0.007334, 0.007450, 0.007606, 0.007771, 0.007861", \
            "0.007263, 0.007307, 0.007406, 0.007546, 0.007654", \
            "0.007360, 0.007305, 0.007325, 0.007403, 0.007493", \
            "0.007565, 0.007394, 0.007324, 0.007322, 0.007375");
        }
        fall_power (energy_5x5) {
          values ("0.009689, 0.009897, 0.010102, 0.010296, 0.010423", \
            "0.009292, 0.009488, 0.009684, 0.009862, 0.009980", \
            "0.009223, 0.009401, 0.009596, 0.009771, 0.009874", \
            "0.009576, 0.009728, 0.009912, 0.010095, 0.010205", \
            "0.010320, 0.010453, 0.010623, 0.010807, 0.010921");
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
          values ("0.150728, 0.168238, 0.200024, 0.277566, 0.406147", \
            "0.181463, 0.198986, 0.230803, 0.308396, 0.437025", \
            "0.222881, 0.240426, 0.272229, 0.349861, 0.478505", \
            "0.266318, 0.283816, 0.315606, 0.393160, 0.521710", \
            "0.299236, 0.316743, 0.348486, 0.426006, 0.554501");
        }
        rise_transition (delay_5x5) {
          values ("0.023343, 0.043603, 0.086921, 0.197823, 0.383172", \
            "0.023355, 0.043603, 0.086944, 0.197872, 0.383232", \
            "0.023346, 0.043611, 0.086909, 0.197816, 0.382919", \
            "0.023465, 0.043632, 0.086943, 0.197690, 0.382940", \
            "0.023580, 0.043741, 0.087044, 0.197846, 0.383241");
        }
        cell_fall (delay_5x5) {
          values ("0.141854, 0.161323, 0.195938, 0.279567, 0.417929", \
            "0.174808, 0.194298, 0.228892, 0.312537, 0.450965", \
            "0.239427, 0.258975, 0.293676, 0.377430, 0.515856", \
            "0.308019, 0.328235, 0.363164, 0.446987, 0.585400", \
            "0.343587, 0.364940, 0.400252, 0.484220, 0.622786");
        }
        fall_transition (delay_5x5) {
          values ("0.025077, 0.045977, 0.090000, 0.203034, 0.392600", \
            "0.025181, 0.046041, 0.090035, 0.202987, 0.392632", \
            "0.025959, 0.046498, 0.090242, 0.203096, 0.392612", \
            "0.029018, 0.048369, 0.091120, 0.203271, 0.392558", \
            "0.033438, 0.051353, 0.092713, 0.203822, 0.392723");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.009689, 0.009814, 0.009906, 0.009966, 0.009995", \
            "0.009292, 0.009417, 0.009508, 0.009569, 0.009598", \
            "0.009223, 0.009343, 0.009433, 0.009490, 0.009515", \
            "0.009576, 0.009691, 0.009776, 0.009831, 0.009842", \
            "0.010320, 0.010430, 0.010511, 0.010561, 0.010578");
        }
        fall_power (energy_5x5) {
          values ("0.007458, 0.007592, 0.007693, 0.007748, 0.007771", \
            "0.007334, 0.007468, 0.007566, 0.007624, 0.007650", \
            "0.007263, 0.007384, 0.007483, 0.007555, 0.007590", \
            "0.007360, 0.007460, 0.007560, 0.007647, 0.007693", \
            "0.007565, 0.007646, 0.007740, 0.007833, 0.007894");
        }
      }
    }
  }
}
