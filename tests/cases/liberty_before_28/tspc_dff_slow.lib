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
    cell_leakage_power : 1245.095;
    leakage_power () {
      value : 929.672;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 862.970;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1222.355;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1228.346;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1309.882;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1595.746;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1241.792;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1569.998;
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
      capacitance : 0.007197;
      max_transition : 1.2;
      clock : true;
      min_period : 0.3238;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.0598, 0.0806, 0.0913, 0.0966, 0.1, 0.3, 0.7, 1.2");
          values ("0.099700, 0.134400, 0.152100, 0.161000, 0.165600, 0.168400, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0362, 0.0452, 0.0501, 0.0528, 0.1, 0.3, 0.7, 1.2");
          values ("0.060300, 0.075300, 0.083500, 0.088000, 0.090500, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("0.007002, 0.006637, 0.006663, 0.007122, 0.007919");
        }
        fall_power (energy_5) {
          values ("0.004987, 0.004763, 0.004700, 0.004977, 0.005511");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("0.001263, 0.001319, 0.001382, 0.001398, 0.001394");
        }
        fall_power (energy_5) {
          values ("-0.000698, -0.000797, -0.000897, -0.000966, -0.001025");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.003709, 0.003492, 0.003423, 0.003485, 0.003649");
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
          values ("0.012820, -0.022120, -0.059060, -0.087780, -0.102490", \
            "0.050510, 0.014600, -0.029870, -0.061580, -0.078460", \
            "0.117700, 0.079120, 0.017860, -0.021750, -0.042380", \
            "0.206530, 0.162140, 0.083470, 0.027140, 0.001770", \
            "0.287000, 0.235250, 0.147230, 0.068990, 0.037100");
        }
        fall_constraint (constraint_5x5) {
          values ("0.091410, 0.119440, 0.182030, 0.250580, 0.292280", \
            "0.123910, 0.152010, 0.210270, 0.278330, 0.319220", \
            "0.185800, 0.209390, 0.262530, 0.328760, 0.369900", \
            "0.254240, 0.271510, 0.317560, 0.385300, 0.430190", \
            "0.303690, 0.315780, 0.354750, 0.418830, 0.466620");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_5x5) {
          values ("0.036000, 0.074310, 0.135650, 0.194850, 0.235850", \
            "0.009080, 0.049440, 0.110340, 0.168490, 0.209070", \
            "-0.029320, 0.016520, 0.084930, 0.140940, 0.178600", \
            "-0.078920, -0.028490, 0.061190, 0.123440, 0.158770", \
            "-0.121370, -0.069280, 0.043820, 0.118460, 0.153010");
        }
        fall_constraint (constraint_5x5) {
          values ("-0.055860, -0.083990, -0.126650, -0.152810, -0.138660", \
            "-0.086720, -0.113350, -0.151010, -0.176670, -0.161770", \
            "-0.128040, -0.153170, -0.188830, -0.219240, -0.205840", \
            "-0.159360, -0.186490, -0.221650, -0.258560, -0.250910", \
            "-0.171440, -0.203570, -0.237980, -0.277140, -0.274240");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_5) {
          values ("0.000839, 0.000764, 0.000727, 0.000706, 0.000698");
        }
        fall_power (energy_5) {
          values ("0.000538, 0.000506, 0.000492, 0.000487, 0.000486");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("0.003920, 0.003715, 0.003682, 0.003928, 0.004361");
        }
        fall_power (energy_5) {
          values ("0.003710, 0.003593, 0.003559, 0.003630, 0.003869");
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
          values ("0.138729, 0.162464, 0.200342, 0.279008, 0.401447", \
            "0.173969, 0.197993, 0.236242, 0.315369, 0.437933", \
            "0.251649, 0.276376, 0.314964, 0.394391, 0.517148", \
            "0.348703, 0.379601, 0.423197, 0.505636, 0.629496", \
            "0.414275, 0.453025, 0.504869, 0.592074, 0.716009");
        }
        rise_transition (delay_5x5) {
          values ("0.041678, 0.063028, 0.102824, 0.200535, 0.368983", \
            "0.042667, 0.064212, 0.103992, 0.201422, 0.369452", \
            "0.047287, 0.067408, 0.105807, 0.202143, 0.370031", \
            "0.067007, 0.086063, 0.119911, 0.209809, 0.373006", \
            "0.089230, 0.109921, 0.141123, 0.220600, 0.378163");
        }
        cell_fall (delay_5x5) {
          values ("0.164145, 0.186299, 0.224773, 0.312521, 0.455178", \
            "0.201327, 0.223477, 0.261927, 0.349631, 0.492223", \
            "0.264787, 0.287094, 0.325687, 0.413488, 0.556153", \
            "0.335920, 0.358166, 0.396837, 0.484804, 0.627584", \
            "0.392103, 0.414621, 0.453399, 0.541370, 0.684212");
        }
        fall_transition (delay_5x5) {
          values ("0.033587, 0.056180, 0.100661, 0.212590, 0.402368", \
            "0.033696, 0.056283, 0.100711, 0.212532, 0.402387", \
            "0.034128, 0.056742, 0.101010, 0.212719, 0.402394", \
            "0.034897, 0.057114, 0.101188, 0.212830, 0.402802", \
            "0.036202, 0.058095, 0.101711, 0.212964, 0.402641");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.006539, 0.008418, 0.012067, 0.020933, 0.035563", \
            "0.006466, 0.008330, 0.011965, 0.020835, 0.035474", \
            "0.006375, 0.008196, 0.011799, 0.020667, 0.035329", \
            "0.006355, 0.008132, 0.011695, 0.020542, 0.035205", \
            "0.006398, 0.008128, 0.011661, 0.020478, 0.035132");
        }
        fall_power (energy_5x5) {
          values ("0.008408, 0.010316, 0.013972, 0.022863, 0.037541", \
            "0.008122, 0.010025, 0.013673, 0.022555, 0.037228", \
            "0.007957, 0.009851, 0.013498, 0.022375, 0.037037", \
            "0.007983, 0.009861, 0.013505, 0.022391, 0.037052", \
            "0.008168, 0.010037, 0.013675, 0.022565, 0.037233");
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
          values ("0.237105, 0.264458, 0.314175, 0.435526, 0.636985", \
            "0.274297, 0.301705, 0.351409, 0.472789, 0.674317", \
            "0.338080, 0.365437, 0.415223, 0.536753, 0.738403", \
            "0.409346, 0.436725, 0.486492, 0.608027, 0.809737", \
            "0.466181, 0.493580, 0.543338, 0.664820, 0.866476");
        }
        rise_transition (delay_5x5) {
          values ("0.036700, 0.068200, 0.135222, 0.306604, 0.593638", \
            "0.036731, 0.068202, 0.135290, 0.306633, 0.593344", \
            "0.036785, 0.068226, 0.135235, 0.306885, 0.593819", \
            "0.036762, 0.068139, 0.135283, 0.306513, 0.593697", \
            "0.036875, 0.068282, 0.135314, 0.306886, 0.593338");
        }
        cell_fall (delay_5x5) {
          values ("0.226117, 0.258387, 0.316852, 0.459110, 0.694713", \
            "0.262186, 0.294491, 0.352974, 0.495290, 0.730986", \
            "0.341511, 0.373797, 0.432288, 0.574587, 0.810390", \
            "0.453033, 0.485641, 0.544319, 0.686836, 0.922541", \
            "0.537800, 0.571236, 0.630140, 0.772717, 1.008490");
        }
        fall_transition (delay_5x5) {
          values ("0.041145, 0.076874, 0.151927, 0.343656, 0.664604", \
            "0.041323, 0.076985, 0.151993, 0.343696, 0.664799", \
            "0.041530, 0.077106, 0.152045, 0.343604, 0.664786", \
            "0.043887, 0.078400, 0.152549, 0.343817, 0.664626", \
            "0.047785, 0.080722, 0.153554, 0.344118, 0.664712");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.008408, 0.010251, 0.013819, 0.022608, 0.037214", \
            "0.008122, 0.009969, 0.013534, 0.022324, 0.036933", \
            "0.007957, 0.009800, 0.013366, 0.022157, 0.036763", \
            "0.007983, 0.009821, 0.013387, 0.022175, 0.036778", \
            "0.008168, 0.010007, 0.013572, 0.022359, 0.036952");
        }
        fall_power (energy_5x5) {
          values ("0.006539, 0.008394, 0.011968, 0.020758, 0.035357", \
            "0.006466, 0.008320, 0.011895, 0.020686, 0.035287", \
            "0.006375, 0.008224, 0.011797, 0.020595, 0.035198", \
            "0.006355, 0.008191, 0.011766, 0.020576, 0.035188", \
            "0.006398, 0.008229, 0.011803, 0.020620, 0.035238");
        }
      }
    }
  }
}
