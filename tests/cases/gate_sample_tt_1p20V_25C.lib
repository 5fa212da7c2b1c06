library (sg13g2_zetherm_tt_1p20V_25C) {
  comment : "zetherm 0.1.0: characterised with ngspice on the kit's cell netlists, cornerMOSlv.lib mos_tt, 1.2 V, 25 C. Load axes: the kit's. Slew axes (delay and constraint): the kit's index times each cell's own output-transition ratio against tt 1.2 V 25 C at its middle table entry (1 at the kit's corners): sg13g2_dfrbpq_1 x1.0000, sg13g2_inv_1 x1.0000.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_zetherm_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_zetherm_tt_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 434.76;
    leakage_power () {
      value : 413.635;
      when : "!CLK&!D&!RESET_B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 412.66;
      when : "!CLK&D&!RESET_B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 387.442;
      when : "CLK&!D&!RESET_B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 386.467;
      when : "CLK&D&!RESET_B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 504.03;
      when : "!CLK&!D&RESET_B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 455.27;
      when : "!CLK&D&RESET_B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 457.606;
      when : "CLK&!D&RESET_B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 456.243;
      when : "CLK&D&RESET_B&Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 407.519;
      when : "!CLK&!D&RESET_B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 509.735;
      when : "!CLK&D&RESET_B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 381.54;
      when : "CLK&!D&RESET_B&!Q";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 444.971;
      when : "CLK&D&RESET_B&!Q";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.146541, 0.211939, 0.255154, 0.326288, 0.445296, 0.643535, 0.97394", \
            "0.179468, 0.244866, 0.288085, 0.359239, 0.478235, 0.67646, 1.00691", \
            "0.206187, 0.271596, 0.314796, 0.385984, 0.504933, 0.703242, 1.03367", \
            "0.246141, 0.311553, 0.35478, 0.425963, 0.544942, 0.743231, 1.0737", \
            "0.303219, 0.368631, 0.411895, 0.483089, 0.602048, 0.800384, 1.13091", \
            "0.381742, 0.447241, 0.490496, 0.561731, 0.680747, 0.879043, 1.20953", \
            "0.486605, 0.552393, 0.595691, 0.666941, 0.786045, 0.98442, 1.31493" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165064, 0.102352, 0.164585, 0.267553, 0.440537, 0.728687, 1.20912", \
            "0.0165071, 0.102368, 0.164576, 0.267622, 0.440526, 0.728534, 1.2091", \
            "0.0165378, 0.102336, 0.164411, 0.267692, 0.440217, 0.728713, 1.20915", \
            "0.0165764, 0.102372, 0.16456, 0.26768, 0.44028, 0.72853, 1.20913", \
            "0.0166905, 0.102336, 0.164551, 0.267663, 0.440133, 0.728438, 1.20919", \
            "0.0171852, 0.102409, 0.164478, 0.26764, 0.440021, 0.727868, 1.20901", \
            "0.0184087, 0.10254, 0.164691, 0.267717, 0.440543, 0.728757, 1.20894" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.141496, 0.195907, 0.230366, 0.287021, 0.381758, 0.539569, 0.802556", \
            "0.174918, 0.229316, 0.263784, 0.320464, 0.415178, 0.573, 0.835995", \
            "0.201228, 0.255628, 0.290089, 0.346775, 0.441494, 0.599318, 0.862313", \
            "0.239369, 0.293775, 0.328232, 0.384916, 0.479654, 0.637462, 0.900395", \
            "0.2917, 0.346122, 0.380584, 0.437269, 0.531983, 0.689798, 0.952827", \
            "0.360451, 0.414867, 0.449349, 0.506028, 0.600774, 0.758595, 1.02167", \
            "0.449379, 0.503723, 0.538171, 0.59488, 0.689645, 0.847441, 1.11043" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013945, 0.0777466, 0.123688, 0.200088, 0.328278, 0.542087, 0.898493", \
            "0.0139588, 0.077757, 0.123687, 0.200106, 0.328273, 0.542117, 0.898518", \
            "0.013957, 0.077756, 0.123702, 0.200103, 0.328279, 0.54212, 0.898518", \
            "0.0139452, 0.077752, 0.123675, 0.200103, 0.328309, 0.542067, 0.898432", \
            "0.0139443, 0.0777447, 0.123689, 0.200094, 0.328283, 0.542066, 0.898535", \
            "0.0139345, 0.0777507, 0.123695, 0.200098, 0.328322, 0.542052, 0.898488", \
            "0.0139202, 0.0777329, 0.123656, 0.200084, 0.328317, 0.542085, 0.898391" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.199449, 0.254774, 0.289382, 0.346198, 0.441051, 0.599001, 0.862093", \
            "0.232349, 0.287654, 0.322272, 0.379081, 0.473918, 0.631846, 0.894979", \
            "0.260827, 0.316137, 0.35076, 0.407556, 0.502435, 0.660387, 0.923506", \
            "0.303455, 0.358789, 0.393416, 0.450229, 0.545111, 0.703097, 0.966206", \
            "0.363953, 0.419291, 0.453941, 0.51079, 0.60568, 0.763656, 1.02681", \
            "0.44785, 0.503238, 0.537911, 0.594758, 0.689691, 0.847737, 1.11087", \
            "0.56358, 0.618857, 0.653544, 0.710422, 0.805377, 0.963471, 1.22671" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151862, 0.0781596, 0.123925, 0.20022, 0.328348, 0.542125, 0.898496", \
            "0.0151832, 0.0781573, 0.123928, 0.200194, 0.328309, 0.542107, 0.898499", \
            "0.0151842, 0.0781596, 0.123934, 0.200196, 0.32835, 0.542131, 0.898512", \
            "0.0151921, 0.078164, 0.123944, 0.200199, 0.328303, 0.54213, 0.898478", \
            "0.0152084, 0.0781691, 0.123942, 0.200215, 0.328332, 0.542043, 0.898412", \
            "0.0152961, 0.0781866, 0.12395, 0.200228, 0.328322, 0.542093, 0.89834", \
            "0.015451, 0.0782148, 0.123964, 0.200231, 0.328353, 0.54214, 0.898445" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209067, 0.0216072, 0.0216672, 0.0217014, 0.0217103, 0.021676, 0.0216427", \
            "0.020576, 0.02113, 0.0211915, 0.0212186, 0.0212224, 0.0211954, 0.021135", \
            "0.0206067, 0.0211031, 0.0211656, 0.0211959, 0.0211991, 0.0211671, 0.0211037", \
            "0.020895, 0.0213712, 0.02143, 0.0214642, 0.0214657, 0.0214382, 0.0213807", \
            "0.0218675, 0.0223274, 0.0223887, 0.0224123, 0.0224145, 0.0223898, 0.022345", \
            "0.0243226, 0.0247681, 0.0248289, 0.0248688, 0.024875, 0.0248363, 0.024779", \
            "0.0299296, 0.0303594, 0.030421, 0.030459, 0.030476, 0.030465, 0.0304116" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267046, 0.0273374, 0.0273966, 0.0274397, 0.0274792, 0.0275186, 0.0275493", \
            "0.0264297, 0.0270295, 0.0270878, 0.027135, 0.0271755, 0.0272142, 0.0272588", \
            "0.026581, 0.0271588, 0.0272194, 0.027265, 0.0273037, 0.0273448, 0.0273907", \
            "0.027063, 0.0276198, 0.0276736, 0.0277182, 0.0277597, 0.0277998, 0.0278477", \
            "0.0282186, 0.028762, 0.0288211, 0.0288558, 0.0288945, 0.0289325, 0.0289878", \
            "0.0308062, 0.0313426, 0.0313969, 0.0314388, 0.0314775, 0.0315082, 0.0315575", \
            "0.0363927, 0.0369363, 0.0369782, 0.037032, 0.0370525, 0.0370884, 0.0371415" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215168, 0.0221619, 0.0222865, 0.0223943, 0.022496, 0.0225305, 0.0226609", \
            "0.0210637, 0.0216937, 0.0217986, 0.0218932, 0.0219793, 0.0220502, 0.0221395", \
            "0.0209451, 0.0215691, 0.0216722, 0.0217644, 0.021846, 0.0219208, 0.0220113", \
            "0.0209714, 0.0215783, 0.0216768, 0.0217629, 0.0218471, 0.0219209, 0.0220096", \
            "0.0216113, 0.0221869, 0.0222837, 0.0223671, 0.0224301, 0.0225107, 0.0225905", \
            "0.023525, 0.0240912, 0.0241825, 0.0242622, 0.0243336, 0.0244024, 0.0244592", \
            "0.0279251, 0.0284707, 0.0285596, 0.0286305, 0.0286915, 0.0287548, 0.0288284" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00374724;
      rise_capacitance : 0.00374768;
      fall_capacitance : 0.00374681;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0815235, 0.8606, 2.105, 4.179");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.137004, 0.8606, 2.105, 4.179");
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00756236, 0.007195, 0.00724951, 0.0076002, 0.00861077, 0.0110165, 0.0163787");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0123105, 0.0120175, 0.0120936, 0.0124618, 0.0134827, 0.0158987, 0.0212525");
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0202313, 0.0198761, 0.0199104, 0.0202414, 0.0212401, 0.0236955, 0.0292248");
        }
      }
      internal_power () {
        when : "(D * !RESET_B * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00752353, 0.00716758, 0.00722508, 0.00757956, 0.00859549, 0.0110067, 0.016366");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0124207, 0.0121236, 0.0121984, 0.0125641, 0.0135802, 0.0159905, 0.0213447");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * Q)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0207878, 0.0205231, 0.0206393, 0.0210728, 0.0221887, 0.0247434, 0.0303025");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00750959, 0.00715203, 0.00721025, 0.00756576, 0.00858608, 0.0110009, 0.0163643");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0124118, 0.01211, 0.0121834, 0.012551, 0.0135713, 0.0159866, 0.021352");
        }
      }
      internal_power () {
        when : "(!D * !RESET_B * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00752903, 0.00717229, 0.00722872, 0.00758184, 0.00859685, 0.0110069, 0.0163649");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0124234, 0.0121257, 0.0121997, 0.0125639, 0.0135817, 0.0159905, 0.0213451");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00753113, 0.00717173, 0.00722839, 0.00758184, 0.0085973, 0.0110078, 0.0163685");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0150976, 0.014796, 0.0148708, 0.0152425, 0.0162741, 0.0187175, 0.0241369");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : "data";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017186;
      rise_capacitance : 0.0017193;
      fall_capacitance : 0.00171789;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.123201, 0.0471564, 0.00544355, -0.0347395", \
            "0.284399, 0.195135, 0.147754, 0.101347", \
            "0.423854, 0.316858, 0.261481, 0.208664", \
            "0.566949, 0.448973, 0.381087, 0.325383" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.117459, -0.00685206, -0.0865405, -0.166866", \
            "0.295567, 0.173713, 0.0901582, 0.00618165", \
            "0.448805, 0.328944, 0.248265, 0.164884", \
            "0.619269, 0.496989, 0.420713, 0.34137" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0453002, -0.00236559, 0.0296466, 0.0657991", \
            "-0.163792, -0.135994, -0.103981, -0.0678288", \
            "-0.228574, -0.230159, -0.203485, -0.16743", \
            "-0.283121, -0.323444, -0.302593, -0.271572" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0200536, 0.0766691, 0.146265, 0.216899", \
            "-0.152755, -0.0793965, -0.0145486, 0.0595101", \
            "-0.226552, -0.199872, -0.144804, -0.0737347", \
            "-0.298555, -0.327885, -0.287095, -0.228209" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000279618, 0.000183207, 0.000224079, 0.000379266, 0.000773195, 0.00169479, 0.00369334");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00279345, 0.00269611, 0.00274316, 0.00290361, 0.00330537, 0.00422472, 0.0062068");
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00792241, 0.00784326, 0.00784786, 0.00795875, 0.00833496, 0.00929324, 0.0114978");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.010212, 0.0100788, 0.0100644, 0.0101829, 0.0106058, 0.0116355, 0.0139328");
        }
      }
      internal_power () {
        when : "(!CLK * !RESET_B)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.000847241, -0.000809113, -0.000807503, -0.000806336, -0.000766555, -0.000765021, -0.000764063");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00118913, 0.00119363, 0.00119468, 0.00119512, 0.00119375, 0.00119402, 0.00119439");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0024516, 0.00240578, 0.00242148, 0.00251056, 0.00278053, 0.00340767, 0.00480903");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00473153, 0.00465618, 0.00466741, 0.00476054, 0.00503497, 0.00568475, 0.00711133");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00375943;
      rise_capacitance : 0.00375888;
      fall_capacitance : 0.00375999;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.132766, 0.0567733, 0.0159018, -0.0256671", \
            "0.286362, 0.202069, 0.156886, 0.113132", \
            "0.429992, 0.334239, 0.284893, 0.237221", \
            "0.606026, 0.501939, 0.446341, 0.395359" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0989138, -0.0375932, -0.00322636, 0.0355915", \
            "-0.246311, -0.180501, -0.138236, -0.0994178", \
            "-0.377017, -0.301878, -0.265528, -0.225399", \
            "-0.530851, -0.455712, -0.419362, -0.379232" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0837591, 0.8606, 2.105, 4.179");
        }
      }
      internal_power () {
        when : "(CLK * D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.001352, -0.00144965, -0.00145872, -0.0014081, -0.00116527, -0.000432032, 0.00132528");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00548745, 0.005387, 0.00542686, 0.00556817, 0.00593865, 0.00679807, 0.00865351");
        }
      }
      internal_power () {
        when : "(CLK * !D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0025488, -0.00254727, -0.00254774, -0.00254793, -0.00254742, -0.00254713, -0.00254817");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00254402, 0.00254712, 0.00254755, 0.00254855, 0.00254786, 0.00254566, 0.00254722");
        }
      }
      internal_power () {
        when : "(!CLK * D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00649886, 0.0063069, 0.00627178, 0.00632775, 0.00666154, 0.0076993, 0.01022");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.013263, 0.0130185, 0.0129806, 0.0130046, 0.0134275, 0.0146866, 0.0175662");
        }
      }
      internal_power () {
        when : "(!CLK * !D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00254818, -0.00254502, -0.00254498, -0.00254595, -0.00254724, -0.0025449, -0.00254428");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00254391, 0.00254637, 0.00254721, 0.00254892, 0.00254911, 0.00254631, 0.00254729");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("1.24700e-5, -5.87600e-5, -6.99150e-5, -4.35575e-5, 0.000100402, 0.00054381, 0.00161321");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00595959, 0.00587475, 0.00587556, 0.00591756, 0.00611578, 0.00664416, 0.00782856");
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.3768;
    leakage_power () {
      value : 54.0947;
      when : "A&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 40.6588;
      when : "!A&Y";
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193893, 0.0826576, 0.125783, 0.196928, 0.315895, 0.514239, 0.844686", \
            "0.0392664, 0.115922, 0.159179, 0.230458, 0.349602, 0.547988, 0.878575", \
            "0.0492172, 0.149513, 0.192711, 0.264035, 0.383192, 0.581666, 0.912111", \
            "0.0617576, 0.206198, 0.259762, 0.331744, 0.450919, 0.649279, 0.979894", \
            "0.0765114, 0.283527, 0.362872, 0.461266, 0.58705, 0.785408, 1.11592", \
            "0.0916888, 0.38281, 0.499879, 0.646638, 0.830094, 1.05768, 1.38815", \
            "0.103273, 0.504902, 0.672871, 0.888518, 1.16254, 1.50319, 1.92456" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109951, 0.10033, 0.16288, 0.266171, 0.438777, 0.727285, 1.20754", \
            "0.0282307, 0.101346, 0.162835, 0.265938, 0.438755, 0.726701, 1.20757", \
            "0.0405099, 0.112027, 0.166088, 0.26612, 0.438676, 0.727116, 1.20641", \
            "0.0597217, 0.14924, 0.191976, 0.277137, 0.439553, 0.726762, 1.20718", \
            "0.0901955, 0.221537, 0.270078, 0.338073, 0.472338, 0.732777, 1.20779", \
            "0.140711, 0.332763, 0.404323, 0.49365, 0.61037, 0.818704, 1.23269", \
            "0.226458, 0.499615, 0.609159, 0.742816, 0.909844, 1.12032, 1.44561" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018039, 0.0684793, 0.102768, 0.159381, 0.254089, 0.411909, 0.674884", \
            "0.0386673, 0.103517, 0.137897, 0.194601, 0.289364, 0.447245, 0.710238", \
            "0.0500104, 0.138527, 0.173155, 0.229807, 0.324546, 0.482374, 0.745419", \
            "0.0653895, 0.194672, 0.241564, 0.300948, 0.395571, 0.553255, 0.816133", \
            "0.0855947, 0.274308, 0.344569, 0.431013, 0.538632, 0.695922, 0.958457", \
            "0.111615, 0.382278, 0.487514, 0.618068, 0.779835, 0.978893, 1.24416", \
            "0.144572, 0.524828, 0.679045, 0.87409, 1.11898, 1.42031, 1.7901" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00824616, 0.0743967, 0.120713, 0.197318, 0.325625, 0.539315, 0.895746", \
            "0.0238647, 0.0761525, 0.120701, 0.197328, 0.325617, 0.539478, 0.895816", \
            "0.0357181, 0.0882209, 0.125916, 0.197582, 0.325611, 0.539442, 0.895767", \
            "0.0546551, 0.125719, 0.154472, 0.212773, 0.328358, 0.539491, 0.895786", \
            "0.0851926, 0.192302, 0.230154, 0.278279, 0.368076, 0.551234, 0.895808", \
            "0.135424, 0.297539, 0.355357, 0.425137, 0.513535, 0.65074, 0.937796", \
            "0.221288, 0.462237, 0.551203, 0.6593, 0.791005, 0.952801, 1.17345" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00426717, 0.00471148, 0.00474396, 0.00475469, 0.00474425, 0.0047108, 0.0046398", \
            "0.00426074, 0.00447224, 0.00455437, 0.00461611, 0.00464985, 0.00464821, 0.00460531", \
            "0.00445943, 0.00442073, 0.00447989, 0.00454467, 0.0045949, 0.00461088, 0.00457181", \
            "0.00497046, 0.00453927, 0.00451086, 0.00451902, 0.00454523, 0.00455628, 0.00454526", \
            "0.00614899, 0.00510839, 0.00492103, 0.00475745, 0.00465573, 0.00459756, 0.00454406", \
            "0.00872879, 0.00670815, 0.0062385, 0.00579437, 0.00536547, 0.00503037, 0.00478472", \
            "0.0141496, 0.0106862, 0.00970814, 0.00871384, 0.00773701, 0.00680254, 0.00596949" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00414329, 0.00461164, 0.00464808, 0.00467676, 0.00470361, 0.00474225, 0.00477709", \
            "0.00404714, 0.00437315, 0.00446187, 0.00453323, 0.00458617, 0.00464217, 0.00469672", \
            "0.00422326, 0.00429787, 0.00437865, 0.00445494, 0.00451849, 0.00456744, 0.00462791", \
            "0.00470993, 0.004368, 0.00437641, 0.00441553, 0.00446462, 0.00450094, 0.00453349", \
            "0.00587342, 0.00486689, 0.004711, 0.00460371, 0.00454616, 0.00451859, 0.00450417", \
            "0.00843893, 0.00639459, 0.00593861, 0.00552628, 0.00518274, 0.00491643, 0.00471714", \
            "0.0138493, 0.010287, 0.00929353, 0.00830527, 0.00737255, 0.00653104, 0.00582424" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00374585;
      rise_capacitance : 0.00374584;
      fall_capacitance : 0.00374587;
      max_transition : 2.5074;
    }
  }
}
