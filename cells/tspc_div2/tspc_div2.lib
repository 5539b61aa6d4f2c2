library (knip_tspc_div2_typ_1p20V_25C) {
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
  operating_conditions (knip_tspc_div2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : knip_tspc_div2_typ_1p20V_25C;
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
  cell (tspc_div2) {
    area : 48.9888;
    cell_leakage_power : 211.715;
    leakage_power () {
      value : 255.304;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 91.190;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 252.898;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 247.468;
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
      capacitance : 0.009258;
      max_transition : 1.2;
      clock : true;
      min_period : 0.1487;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.056, 0.0745, 0.0835, 0.0878, 0.1, 0.3, 0.7, 1.2");
          values ("0.093300, 0.124100, 0.139100, 0.146400, 0.149800, 0.166700, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0263, 0.0296, 0.0313, 0.0322, 0.1, 0.3, 0.7, 1.2");
          values ("0.043800, 0.049300, 0.052200, 0.053700, 0.054500, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.005574, 0.005406, 0.005151, 0.004809, 0.004600");
        }
      }
      internal_power () {
        when : "Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.005058, 0.004582, 0.004258, 0.004429, 0.005421");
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
          values ("0.126522, 0.145350, 0.173047, 0.226834, 0.306404", \
            "0.160398, 0.179552, 0.207597, 0.261877, 0.341747", \
            "0.232258, 0.252978, 0.281977, 0.336599, 0.416604", \
            "0.310782, 0.337970, 0.373579, 0.433764, 0.516065", \
            "0.348039, 0.382031, 0.426343, 0.495016, 0.579594");
        }
        rise_transition (delay_5x5) {
          values ("0.033996, 0.048195, 0.073141, 0.134387, 0.241312", \
            "0.034840, 0.049236, 0.074294, 0.135365, 0.241835", \
            "0.040810, 0.054231, 0.077445, 0.136553, 0.242176", \
            "0.059119, 0.073622, 0.094797, 0.147898, 0.249059", \
            "0.079566, 0.096794, 0.118639, 0.164503, 0.256647");
        }
        cell_fall (delay_5x5) {
          values ("0.123060, 0.138575, 0.163844, 0.217440, 0.302712", \
            "0.152925, 0.168442, 0.193635, 0.247140, 0.332343", \
            "0.195413, 0.210752, 0.235709, 0.288958, 0.374183", \
            "0.241127, 0.256607, 0.281763, 0.335072, 0.419754", \
            "0.276158, 0.292006, 0.317352, 0.370863, 0.455707");
        }
        fall_transition (delay_5x5) {
          values ("0.024340, 0.038210, 0.064059, 0.128865, 0.241575", \
            "0.024328, 0.038248, 0.064010, 0.128867, 0.241605", \
            "0.024318, 0.037974, 0.063498, 0.128686, 0.241770", \
            "0.025086, 0.038705, 0.064127, 0.128476, 0.240554", \
            "0.026398, 0.039763, 0.064980, 0.129078, 0.241165");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.009550, 0.009657, 0.009833, 0.010013, 0.010092", \
            "0.009436, 0.009530, 0.009681, 0.009854, 0.009949", \
            "0.009282, 0.009307, 0.009393, 0.009524, 0.009631", \
            "0.009311, 0.009233, 0.009226, 0.009282, 0.009349", \
            "0.009466, 0.009269, 0.009160, 0.009109, 0.009125");
        }
        fall_power (energy_5x5) {
          values ("0.012283, 0.012473, 0.012687, 0.012916, 0.013079", \
            "0.011718, 0.011897, 0.012098, 0.012295, 0.012440", \
            "0.011594, 0.011762, 0.011958, 0.012146, 0.012267", \
            "0.012015, 0.012155, 0.012338, 0.012525, 0.012639", \
            "0.012707, 0.012822, 0.012985, 0.013167, 0.013288");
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
          values ("0.169768, 0.187427, 0.219272, 0.296903, 0.425490", \
            "0.199621, 0.217273, 0.249184, 0.326854, 0.455505", \
            "0.241873, 0.259488, 0.291368, 0.369049, 0.497785", \
            "0.287976, 0.305569, 0.337421, 0.415046, 0.543602", \
            "0.323626, 0.341280, 0.373010, 0.450569, 0.579107");
        }
        rise_transition (delay_5x5) {
          values ("0.023998, 0.043933, 0.087128, 0.197886, 0.383003", \
            "0.023984, 0.043975, 0.087065, 0.197799, 0.383179", \
            "0.023826, 0.043913, 0.087100, 0.197893, 0.383305", \
            "0.023971, 0.043997, 0.087110, 0.197861, 0.382993", \
            "0.024147, 0.044095, 0.087140, 0.197863, 0.383231");
        }
        cell_fall (delay_5x5) {
          values ("0.185605, 0.205268, 0.240009, 0.323740, 0.462125", \
            "0.220230, 0.239929, 0.274680, 0.358464, 0.496902", \
            "0.295079, 0.314816, 0.349580, 0.433436, 0.571869", \
            "0.387535, 0.407946, 0.442891, 0.526762, 0.665348", \
            "0.440708, 0.462248, 0.497593, 0.581777, 0.720375");
        }
        fall_transition (delay_5x5) {
          values ("0.026102, 0.046714, 0.090400, 0.203138, 0.392661", \
            "0.026272, 0.046834, 0.090492, 0.203176, 0.392666", \
            "0.026674, 0.047040, 0.090576, 0.203239, 0.392672", \
            "0.029822, 0.049060, 0.091597, 0.203595, 0.392760", \
            "0.034437, 0.052190, 0.093285, 0.204308, 0.392980");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.012283, 0.012407, 0.012503, 0.012573, 0.012607", \
            "0.011718, 0.011841, 0.011941, 0.012013, 0.012048", \
            "0.011594, 0.011714, 0.011813, 0.011883, 0.011916", \
            "0.012015, 0.012126, 0.012217, 0.012276, 0.012297", \
            "0.012707, 0.012814, 0.012898, 0.012957, 0.012974");
        }
        fall_power (energy_5x5) {
          values ("0.009550, 0.009684, 0.009796, 0.009870, 0.009911", \
            "0.009436, 0.009567, 0.009679, 0.009756, 0.009798", \
            "0.009282, 0.009404, 0.009514, 0.009598, 0.009644", \
            "0.009311, 0.009414, 0.009522, 0.009616, 0.009674", \
            "0.009466, 0.009545, 0.009650, 0.009757, 0.009826");
        }
      }
    }
  }
}
