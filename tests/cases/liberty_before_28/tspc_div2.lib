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
    cell_leakage_power : 324.460;
    leakage_power () {
      value : 380.715;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 217.326;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 383.032;
      when : "CLK&!Q";
    }
    leakage_power () {
      value : 316.767;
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
      capacitance : 0.009090;
      max_transition : 1.2;
      clock : true;
      min_period : 0.1471;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.02, 0.0415, 0.0464, 0.0479, 0.0482, 0.1, 0.3, 0.7, 1.2");
          values ("0.069100, 0.077300, 0.079800, 0.080400, 0.080700, 0.166700, 0.500000, 1.166700, 2.000000");
        }
        fall_constraint (mpw) {
          index_1 ("0.02, 0.0263, 0.0296, 0.0313, 0.0322, 0.1, 0.3, 0.7, 1.2");
          values ("0.043900, 0.049300, 0.052200, 0.053600, 0.054500, 0.166700, 0.500000, 1.166700, 2.000000");
        }
      }
      internal_power () {
        when : "!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.005573, 0.005406, 0.005152, 0.004810, 0.004599");
        }
      }
      internal_power () {
        when : "Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_5) {
          values ("0.005060, 0.004582, 0.004258, 0.004428, 0.005420");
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
          values ("0.126513, 0.145347, 0.173041, 0.226832, 0.306392", \
            "0.160399, 0.179555, 0.207594, 0.261856, 0.341760", \
            "0.232236, 0.252947, 0.281980, 0.336617, 0.416618", \
            "0.310753, 0.338049, 0.373589, 0.433791, 0.516075", \
            "0.348014, 0.381975, 0.426330, 0.494993, 0.579525");
        }
        rise_transition (delay_5x5) {
          values ("0.033983, 0.048194, 0.073145, 0.134346, 0.241336", \
            "0.034842, 0.049239, 0.074296, 0.135363, 0.241821", \
            "0.040814, 0.054222, 0.077485, 0.136526, 0.241968", \
            "0.059130, 0.073614, 0.094780, 0.147820, 0.248887", \
            "0.079589, 0.096798, 0.118621, 0.164517, 0.256515");
        }
        cell_fall (delay_5x5) {
          values ("0.123097, 0.138633, 0.163908, 0.217501, 0.302775", \
            "0.153006, 0.168504, 0.193693, 0.247200, 0.332401", \
            "0.195442, 0.210801, 0.235754, 0.289006, 0.374225", \
            "0.241124, 0.256652, 0.281789, 0.335093, 0.419768", \
            "0.276207, 0.291962, 0.317362, 0.370898, 0.455735");
        }
        fall_transition (delay_5x5) {
          values ("0.024296, 0.038211, 0.064042, 0.128864, 0.241574", \
            "0.024365, 0.038268, 0.064027, 0.128861, 0.241605", \
            "0.024287, 0.037989, 0.063507, 0.128703, 0.241771", \
            "0.025011, 0.038703, 0.064127, 0.128477, 0.240540", \
            "0.026293, 0.039775, 0.064979, 0.129076, 0.241129");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.010271, 0.012536, 0.017032, 0.028012, 0.046093", \
            "0.010156, 0.012410, 0.016880, 0.027852, 0.045948", \
            "0.010002, 0.012187, 0.016596, 0.027524, 0.045630", \
            "0.010031, 0.012114, 0.016426, 0.027281, 0.045351", \
            "0.010187, 0.012150, 0.016360, 0.027111, 0.045123");
        }
        fall_power (energy_5x5) {
          values ("0.012999, 0.015353, 0.019888, 0.030916, 0.049081", \
            "0.012436, 0.014773, 0.019294, 0.030295, 0.048438", \
            "0.012310, 0.014641, 0.019155, 0.030144, 0.048265", \
            "0.012731, 0.015034, 0.019535, 0.030524, 0.048637", \
            "0.013420, 0.015696, 0.020179, 0.031162, 0.049282");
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
          values ("0.169824, 0.187485, 0.219341, 0.296937, 0.425593", \
            "0.199710, 0.217351, 0.249241, 0.326897, 0.455583", \
            "0.241918, 0.259536, 0.291432, 0.369110, 0.497819", \
            "0.287982, 0.305597, 0.337458, 0.415039, 0.543613", \
            "0.323681, 0.341243, 0.373081, 0.450562, 0.579049");
        }
        rise_transition (delay_5x5) {
          values ("0.023993, 0.043981, 0.087123, 0.197752, 0.383210", \
            "0.023907, 0.043951, 0.087091, 0.197786, 0.383302", \
            "0.023808, 0.043848, 0.087048, 0.197889, 0.383304", \
            "0.023979, 0.044001, 0.087124, 0.197761, 0.382983", \
            "0.024146, 0.044093, 0.087159, 0.197912, 0.382772");
        }
        cell_fall (delay_5x5) {
          values ("0.185611, 0.205247, 0.239998, 0.323770, 0.462163", \
            "0.220233, 0.239940, 0.274692, 0.358452, 0.496843", \
            "0.295060, 0.314812, 0.349544, 0.433404, 0.571881", \
            "0.387512, 0.407821, 0.442882, 0.526819, 0.665420", \
            "0.440708, 0.462325, 0.497637, 0.581882, 0.720442");
        }
        fall_transition (delay_5x5) {
          values ("0.026163, 0.046714, 0.090422, 0.203181, 0.392644", \
            "0.026272, 0.046835, 0.090491, 0.203176, 0.392664", \
            "0.026694, 0.047040, 0.090587, 0.203256, 0.392670", \
            "0.029822, 0.049062, 0.091601, 0.203570, 0.392758", \
            "0.034391, 0.052241, 0.093283, 0.204288, 0.392959");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ("0.012999, 0.015285, 0.019705, 0.030574, 0.048609", \
            "0.012436, 0.014718, 0.019136, 0.030007, 0.048041", \
            "0.012310, 0.014592, 0.019011, 0.029880, 0.047913", \
            "0.012731, 0.015004, 0.019416, 0.030274, 0.048294", \
            "0.013420, 0.015690, 0.020096, 0.030949, 0.048969");
        }
        fall_power (energy_5x5) {
          values ("0.010271, 0.012563, 0.016995, 0.027872, 0.045911", \
            "0.010156, 0.012448, 0.016880, 0.027755, 0.045797", \
            "0.010002, 0.012285, 0.016714, 0.027598, 0.045645", \
            "0.010031, 0.012292, 0.016721, 0.027617, 0.045676", \
            "0.010187, 0.012427, 0.016850, 0.027759, 0.045826");
        }
      }
    }
  }
}
