library (knip_tspc_dff_slow_1p08V_125C) {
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
  operating_conditions (knip_tspc_dff_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : knip_tspc_dff_slow_1p08V_125C;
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
  cell (tspc_dff) {
    area : 48.9888;
    cell_leakage_power : 1139.311;
    leakage_power () {
      value : 809.005;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 755.408;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1112.805;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1129.135;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1203.949;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1494.289;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1140.726;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1469.169;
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
      capacitance : 0.007199;
      max_transition : 1.2;
      clock : true;
      min_period : 0.3227;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.0656, 0.0895, 0.1, 0.3, 0.7, 1.2");
          values ("0.109400, 0.149100, 0.169300, 0.178000, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0364, 0.0454, 0.0504, 0.0532, 0.1, 0.3, 0.7, 1.2");
          values ("0.060600, 0.075700, 0.084000, 0.088700, 0.091300, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("0.007003, 0.006636, 0.006662, 0.007125, 0.007918");
        }
        fall_power (energy_5) {
          values ("0.004988, 0.004762, 0.004698, 0.004977, 0.005511");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.003987, 0.003906, 0.003793, 0.003719, 0.003700");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("0.001215, 0.001276, 0.001340, 0.001370, 0.001382");
        }
        fall_power (energy_5) {
          values ("-0.001151, -0.001251, -0.001315, -0.001342, -0.001351");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.003705, 0.003489, 0.003419, 0.003482, 0.003647");
        }
      }
    }
    pin (D) {
      direction : "input";
      related_ground_pin : "VSS";
      related_power_pin : "VDD";
      capacitance : 0.003125;
      max_transition : 1.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_5x5) {
          values ("0.012780, -0.022160, -0.059320, -0.087940, -0.102590", \
            "0.050260, 0.014580, -0.029930, -0.061670, -0.078570", \
            "0.117650, 0.079100, 0.017750, -0.021900, -0.042550", \
            "0.206520, 0.162120, 0.083380, 0.026830, 0.001650", \
            "0.287020, 0.235200, 0.147050, 0.068600, 0.036760");
        }
        fall_constraint (constraint_5x5) {
          values ("0.091240, 0.119510, 0.181940, 0.250670, 0.292250", \
            "0.124070, 0.152030, 0.210250, 0.278340, 0.319260", \
            "0.186040, 0.209430, 0.262540, 0.328750, 0.369910", \
            "0.254300, 0.271510, 0.317560, 0.385330, 0.430240", \
            "0.303730, 0.315880, 0.355160, 0.418890, 0.466580");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_5x5) {
          values ("0.036130, 0.074440, 0.135830, 0.195110, 0.236160", \
            "0.009220, 0.049620, 0.110560, 0.168720, 0.209300", \
            "-0.029130, 0.016780, 0.085160, 0.141280, 0.178850", \
            "-0.078590, -0.028080, 0.061670, 0.123810, 0.159110", \
            "-0.121000, -0.068760, 0.044290, 0.118990, 0.153410");
        }
        fall_constraint (constraint_5x5) {
          values ("0.008430, -0.018550, -0.023770, 0.023260, 0.110160", \
            "0.031310, 0.006330, -0.021640, 0.024390, 0.119290", \
            "0.058910, 0.031180, -0.012540, 0.009990, 0.102140", \
            "0.075510, 0.044280, -0.014940, -0.010910, 0.076490", \
            "0.064890, 0.031910, -0.034810, -0.029280, 0.054370");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          values ("0.000840, 0.000764, 0.000727, 0.000706, 0.000698");
        }
        fall_power (energy_5) {
          values ("0.000538, 0.000506, 0.000492, 0.000487, 0.000486");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("0.003920, 0.003714, 0.003684, 0.003927, 0.004361");
        }
        fall_power (energy_5) {
          values ("0.003710, 0.003593, 0.003559, 0.003629, 0.003869");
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
          values ("0.138736, 0.162458, 0.200340, 0.279014, 0.401423", \
            "0.173978, 0.197995, 0.236231, 0.315368, 0.437972", \
            "0.251663, 0.276359, 0.314966, 0.394377, 0.517162", \
            "0.348665, 0.379578, 0.423220, 0.505663, 0.629486", \
            "0.414259, 0.453042, 0.504870, 0.592106, 0.716001");
        }
        rise_transition (delay_5x5) {
          values ("0.041678, 0.063026, 0.102793, 0.200370, 0.368880", \
            "0.042691, 0.064208, 0.104035, 0.201419, 0.369348", \
            "0.047328, 0.067406, 0.105805, 0.201976, 0.370027", \
            "0.066960, 0.085711, 0.119892, 0.209856, 0.373274", \
            "0.089200, 0.110522, 0.141120, 0.220755, 0.378085");
        }
        cell_fall (delay_5x5) {
          values ("0.164162, 0.186291, 0.224769, 0.312543, 0.455154", \
            "0.201342, 0.223475, 0.261899, 0.349621, 0.492273", \
            "0.264770, 0.287102, 0.325704, 0.413480, 0.556137", \
            "0.335914, 0.358206, 0.396816, 0.484801, 0.627607", \
            "0.392117, 0.414658, 0.453397, 0.541416, 0.684115");
        }
        fall_transition (delay_5x5) {
          values ("0.033575, 0.056174, 0.100651, 0.212522, 0.402327", \
            "0.033670, 0.056276, 0.100721, 0.212531, 0.402341", \
            "0.034119, 0.056746, 0.100994, 0.212635, 0.402394", \
            "0.034864, 0.057119, 0.101200, 0.212830, 0.402757", \
            "0.036196, 0.058107, 0.101728, 0.212963, 0.402633");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.005956, 0.006085, 0.006235, 0.006353, 0.006403", \
            "0.005883, 0.005996, 0.006132, 0.006254, 0.006315", \
            "0.005792, 0.005863, 0.005967, 0.006087, 0.006169", \
            "0.005772, 0.005797, 0.005865, 0.005961, 0.006045", \
            "0.005815, 0.005796, 0.005829, 0.005897, 0.005971");
        }
        fall_power (energy_5x5) {
          values ("0.007825, 0.007983, 0.008139, 0.008285, 0.008381", \
            "0.007539, 0.007692, 0.007840, 0.007974, 0.008067", \
            "0.007374, 0.007519, 0.007667, 0.007795, 0.007876", \
            "0.007399, 0.007530, 0.007673, 0.007811, 0.007892", \
            "0.007585, 0.007704, 0.007842, 0.007985, 0.008072");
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
          values ("0.237102, 0.264460, 0.314135, 0.435528, 0.637062", \
            "0.274308, 0.301692, 0.351405, 0.472790, 0.674318", \
            "0.338064, 0.365446, 0.415206, 0.536725, 0.738371", \
            "0.409351, 0.436749, 0.486538, 0.608010, 0.809716", \
            "0.466199, 0.493587, 0.543295, 0.664823, 0.866359");
        }
        rise_transition (delay_5x5) {
          values ("0.036694, 0.068200, 0.135226, 0.306819, 0.593813", \
            "0.036794, 0.068172, 0.135290, 0.306638, 0.593455", \
            "0.036788, 0.068227, 0.135212, 0.306879, 0.593493", \
            "0.036780, 0.068144, 0.135311, 0.306862, 0.593524", \
            "0.036874, 0.068185, 0.135263, 0.306885, 0.593488");
        }
        cell_fall (delay_5x5) {
          values ("0.226124, 0.258401, 0.316831, 0.459105, 0.694781", \
            "0.262186, 0.294508, 0.352978, 0.495267, 0.730943", \
            "0.341508, 0.373772, 0.432298, 0.574667, 0.810414", \
            "0.453014, 0.485649, 0.544352, 0.686767, 0.922596", \
            "0.537781, 0.571231, 0.630136, 0.772770, 1.008463");
        }
        fall_transition (delay_5x5) {
          values ("0.041145, 0.076858, 0.151931, 0.343646, 0.664729", \
            "0.041326, 0.076987, 0.151994, 0.343684, 0.664722", \
            "0.041591, 0.077076, 0.152035, 0.343643, 0.664792", \
            "0.043825, 0.078413, 0.152541, 0.343735, 0.664716", \
            "0.047786, 0.080719, 0.153555, 0.344086, 0.664709");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.007825, 0.007919, 0.007986, 0.008028, 0.008054", \
            "0.007539, 0.007635, 0.007702, 0.007744, 0.007774", \
            "0.007374, 0.007467, 0.007534, 0.007576, 0.007602", \
            "0.007399, 0.007489, 0.007557, 0.007596, 0.007618", \
            "0.007585, 0.007675, 0.007737, 0.007779, 0.007791");
        }
        fall_power (energy_5x5) {
          values ("0.005956, 0.006061, 0.006136, 0.006178, 0.006196", \
            "0.005883, 0.005988, 0.006063, 0.006106, 0.006126", \
            "0.005792, 0.005890, 0.005965, 0.006015, 0.006038", \
            "0.005772, 0.005859, 0.005934, 0.005996, 0.006028", \
            "0.005815, 0.005895, 0.005971, 0.006040, 0.006077");
        }
      }
    }
  }
}
