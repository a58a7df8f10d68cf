/* lib/typ/boost_pp.lib as stave char wrote it, less its power and leakage groups, for tests/test_agreement.py */
library (stave_boost_pp_typ) {
  comment : "Boost Logic cells at typ (tt, 1.2 V, 25 C), characterised in ngspice on build/extracted/boost_pp.spice with cornerMOSlv.lib mos_tt and the PSP 103 models. Every input is driven by the raised cosine of [models] waveform in signoff/stave.toml, scaled so that the slew runs between 45 % and 55 % of Vphi. Delays run from the 50 % crossing of the related pin to the 50 % crossing of the output, and output slews between 45 % and 55 % of Vphi, because while PHI is low an output moves only between its evaluated low level and VDDP. Energy is taken from every source (VDDP, VSSP, VDD, VSS, PHI, PHI_B and the data inputs that hold still) over the event, less the standing power at its end and less half of C Vphi^2 for each output load that switches, and is shared equally by Y and Y_N. Leakage is the settled power of every source in each state, which while PHI is low includes the ratioed current of the logic stage. Setup and hold are the passing end of a bisection on the stored value with PHI rising, at the lightest load. The clock slew index holds the edge of a sinusoidal PHI at the corner's frequency floor. A setup or hold table keeps data slews 1, 3 and 5 of the index where the cell's full 5 by 5 table (lib/grid) shows every dropped point within 5 % or 2 ps of the value interpolated from the kept ones, and all five otherwise. Where more than one side value sensitises a pin, every side value is searched at the table's four corners and its middle, and the other points for the side values worst there. Every setup and hold table keeps all five data slews, because dropped points of their full tables lie further than 5 % and 2 ps from the value interpolated from the kept ones (furthest: hold of B rising at clock slew 4 and data slew 4, -175.7 ps against 130.1 ps). PHI to Y and Y_N from the input state A = 0, B = 0 was run at the five probe points only, where another state of the same output value was slower.";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ;
  voltage_map (VDD, 1.2);
  voltage_map (VDDP, 0.8738);
  voltage_map (VSSP, 0.3262);
  voltage_map (VSS, 0);
  slew_lower_threshold_pct_rise : 45;
  slew_lower_threshold_pct_fall : 45;
  slew_upper_threshold_pct_rise : 55;
  slew_upper_threshold_pct_fall : 55;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_capacitance : 20;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0024, 0.00827996, 0.0285657, 0.0985512, 0.34");
    index_2 ("1, 2.5, 5, 10, 20");
  }
  lu_table_template (clock_delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.021575, 0.0425124, 0.0836291, 0.164513, 0.323625");
    index_2 ("1, 2.5, 5, 10, 20");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.021575, 0.0425124, 0.0836291, 0.164513, 0.323625");
    index_2 ("0.0024, 0.00827996, 0.0285657, 0.0985512, 0.34");
  }
  cell (boost_pp) {
    area : 134.266;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VDDP) {
      voltage_name : VDDP;
      pg_type : primary_power;
    }
    pg_pin (VSSP) {
      voltage_name : VSSP;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!PHI & PHI_B";
      data_in : "(A & !A_N) & (B & !B_N)";
    }
    pin (A) {
      direction : input;
      capacitance : 3.52439;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PHI";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.130631, 0.127365, 0.0899761, 0.0523419, 0.0800944", \
            "0.202881, 0.198367, 0.162875, 0.054019, 0.0389831", \
            "0.327526, 0.330407, 0.308265, 0.131781, -0.005448", \
            "0.544089, 0.542002, 0.541266, 0.411739, 0.00225036", \
            "0.920104, 0.903075, 0.921971, 0.852964, 0.272233");
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.106541, 0.106541, 0.069252, 0.00912149, -0.0407376", \
            "0.178791, 0.180023, 0.142781, 0.0328884, -0.073023", \
            "0.304641, 0.301946, 0.29228, 0.116791, -0.0499494", \
            "0.510794, 0.524944, 0.520169, 0.375725, -0.0386818", \
            "0.891331, 0.884403, 0.888488, 0.823314, 0.24597");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0294099, 0.00774323, -0.0471461, 0.128915, 0.972706", \
            "0.0852393, 0.0578203, -0.010255, 0.0431032, 0.812591", \
            "0.181956, 0.154931, 0.0742765, -0.0608026, 0.635537", \
            "0.372214, 0.339237, 0.242025, 0.0662716, 0.287237", \
            "0.721484, 0.704996, 0.566038, 0.339372, -0.114268");
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0324771, 0.00747711, -0.0368451, 0.175672, 1.09271", \
            "0.0883065, 0.0596375, -0.0119773, 0.0779422, 0.993436", \
            "0.185023, 0.157061, 0.0797595, -0.057008, 0.724466", \
            "0.375281, 0.341601, 0.244852, 0.0582838, 0.366284", \
            "0.724552, 0.707711, 0.564617, 0.326272, -0.123893");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 4.7171;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PHI";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.106541, 0.106541, 0.069252, 0.00912149, -0.0407376", \
            "0.178791, 0.180023, 0.142781, 0.0328884, -0.073023", \
            "0.304641, 0.301946, 0.29228, 0.116791, -0.0499494", \
            "0.510794, 0.524944, 0.520169, 0.375725, -0.0386818", \
            "0.891331, 0.884403, 0.888488, 0.823314, 0.24597");
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.130631, 0.127365, 0.0899761, 0.0523419, 0.0800944", \
            "0.202881, 0.198367, 0.162875, 0.054019, 0.0389831", \
            "0.327526, 0.330407, 0.308265, 0.131781, -0.005448", \
            "0.544089, 0.542002, 0.541266, 0.411739, 0.00225036", \
            "0.920104, 0.903075, 0.921971, 0.852964, 0.272233");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0324771, 0.00747711, -0.0368451, 0.175672, 1.09271", \
            "0.0883065, 0.0596375, -0.0119773, 0.0779422, 0.993436", \
            "0.185023, 0.157061, 0.0797595, -0.057008, 0.724466", \
            "0.375281, 0.341601, 0.244852, 0.0582838, 0.366284", \
            "0.724552, 0.707711, 0.564617, 0.326272, -0.123893");
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0294099, 0.00774323, -0.0471461, 0.128915, 0.972706", \
            "0.0852393, 0.0578203, -0.010255, 0.0431032, 0.812591", \
            "0.181956, 0.154931, 0.0742765, -0.0608026, 0.635537", \
            "0.372214, 0.339237, 0.242025, 0.0662716, 0.287237", \
            "0.721484, 0.704996, 0.566038, 0.339372, -0.114268");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 3.49827;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PHI";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.141337, 0.137804, 0.138175, 0.139455, 0.353992", \
            "0.215539, 0.21099, 0.201956, 0.147787, 0.319889", \
            "0.343194, 0.346678, 0.342955, 0.210303, 0.297159", \
            "0.549739, 0.566815, 0.564674, 0.462463, 0.227475", \
            "0.931048, 0.965455, 0.968525, 0.922716, 0.427535");
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.114571, 0.117436, 0.092305, 0.0360575, -0.0529356", \
            "0.186821, 0.190917, 0.172278, 0.0622409, -0.0236839", \
            "0.312269, 0.323744, 0.312035, 0.145541, -0.0362376", \
            "0.531095, 0.531304, 0.538361, 0.417049, -0.0131469", \
            "0.911564, 0.893575, 0.907549, 0.870998, 0.337483");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.0626065, -0.0892732, -0.104232, 0.125845, 0.945872", \
            "-0.0560383, -0.061063, -0.151609, 0.0344593, 0.811131", \
            "0.0537654, 0.0347096, -0.0405611, -0.136894, 0.616429", \
            "0.193517, 0.173915, 0.0894866, -0.175665, 0.270017", \
            "0.468431, 0.427924, 0.356028, 0.129244, -0.289079");
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0294099, 0.0044099, -0.0465324, 0.143145, 1.00765", \
            "0.0852393, 0.0565703, -0.0163712, 0.0411024, 0.896431", \
            "0.181956, 0.153994, 0.0699601, -0.0698756, 0.657631", \
            "0.372214, 0.338534, 0.238419, 0.0556246, 0.28696", \
            "0.721484, 0.704644, 0.563991, 0.30543, -0.140085");
        }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 4.61625;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PHI";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.114571, 0.117436, 0.092305, 0.0360575, -0.0529356", \
            "0.186821, 0.190917, 0.172278, 0.0622409, -0.0236839", \
            "0.312269, 0.323744, 0.312035, 0.145541, -0.0362376", \
            "0.531095, 0.531304, 0.538361, 0.417049, -0.0131469", \
            "0.911564, 0.893575, 0.907549, 0.870998, 0.337483");
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.141337, 0.137804, 0.138175, 0.139455, 0.353992", \
            "0.215539, 0.21099, 0.201956, 0.147787, 0.319889", \
            "0.343194, 0.346678, 0.342955, 0.210303, 0.297159", \
            "0.549739, 0.566815, 0.564674, 0.462463, 0.227475", \
            "0.931048, 0.965455, 0.968525, 0.922716, 0.427535");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.0294099, 0.0044099, -0.0465324, 0.143145, 1.00765", \
            "0.0852393, 0.0565703, -0.0163712, 0.0411024, 0.896431", \
            "0.181956, 0.153994, 0.0699601, -0.0698756, 0.657631", \
            "0.372214, 0.338534, 0.238419, 0.0556246, 0.28696", \
            "0.721484, 0.704644, 0.563991, 0.30543, -0.140085");
        }
        fall_constraint (constraint_template) {
          values ( \
            "-0.0626065, -0.0892732, -0.104232, 0.125845, 0.945872", \
            "-0.0560383, -0.061063, -0.151609, 0.0344593, 0.811131", \
            "0.0537654, 0.0347096, -0.0405611, -0.136894, 0.616429", \
            "0.193517, 0.173915, 0.0894866, -0.175665, 0.270017", \
            "0.468431, 0.427924, 0.356028, 0.129244, -0.289079");
        }
      }
    }
    pin (PHI) {
      direction : inout;
      capacitance : 26.3417;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
    }
    pin (PHI_B) {
      direction : inout;
      capacitance : 53.8753;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 20;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PHI";
        timing_type : falling_edge;
        cell_rise (clock_delay_template) {
          values ( \
            "0.203361, 0.208771, 0.21794, 0.23581, 0.272119", \
            "0.295832, 0.301101, 0.30976, 0.326852, 0.360784", \
            "0.464448, 0.470746, 0.481029, 0.500663, 0.537405", \
            "0.744918, 0.753668, 0.767769, 0.794504, 0.844681", \
            "1.21001, 1.22363, 1.24531, 1.28605, 1.36022");
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.0505339, 0.0533979, 0.058063, 0.0670498, 0.0852525", \
            "0.0512787, 0.0536319, 0.0576656, 0.0660006, 0.084158", \
            "0.0613278, 0.064041, 0.0679473, 0.0757144, 0.0910232", \
            "0.0792372, 0.0825018, 0.0877457, 0.0976845, 0.117297", \
            "0.121951, 0.126251, 0.133281, 0.145162, 0.167211");
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.137084, 0.139833, 0.144409, 0.153695, 0.1724", \
            "0.200106, 0.202549, 0.206776, 0.215138, 0.232457", \
            "0.313136, 0.315801, 0.32022, 0.328906, 0.345984", \
            "0.512174, 0.515487, 0.520851, 0.531363, 0.551537", \
            "0.855383, 0.860488, 0.868705, 0.884673, 0.91394");
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.0270996, 0.0289878, 0.0316389, 0.0371286, 0.0478233", \
            "0.0248076, 0.0263063, 0.028839, 0.0341182, 0.0447374", \
            "0.0280065, 0.0292391, 0.0316974, 0.0360591, 0.0451264", \
            "0.0392285, 0.0405566, 0.0426452, 0.0470824, 0.0558393", \
            "0.0688253, 0.0705292, 0.0739364, 0.0796526, 0.0890774");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.093617, 0.0977136, 0.104512, 0.118103, 0.145191", \
            "0.0588333, 0.064347, 0.0723974, 0.0875366, 0.116091", \
            "-0.0374773, -0.0334066, -0.0266433, -0.0129874, 0.0145793", \
            "-0.293995, -0.289425, -0.281962, -0.267634, -0.240517", \
            "-1.22942, -1.22294, -1.21237, -1.19195, -1.1535");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0522257, 0.0549745, 0.0595151, 0.0685637, 0.0866382", \
            "0.0671374, 0.0689342, 0.0715049, 0.0765882, 0.0909181", \
            "0.0477887, 0.0505098, 0.05504, 0.0644961, 0.083992", \
            "0.0779738, 0.0797129, 0.0825908, 0.088641, 0.100694", \
            "0.186021, 0.188448, 0.192478, 0.200455, 0.215744");
        }
        cell_fall (delay_template) {
          values ( \
            "0.0611821, 0.0638627, 0.0682703, 0.0770298, 0.0940662", \
            "0.0887185, 0.0914872, 0.0959376, 0.104826, 0.121931", \
            "0.18123, 0.184294, 0.189349, 0.199288, 0.217643", \
            "0.483544, 0.487782, 0.494716, 0.508035, 0.532865", \
            "1.47499, 1.48076, 1.4902, 1.50847, 1.54206");
        }
        fall_transition (delay_template) {
          values ( \
            "0.027407, 0.0289371, 0.0314433, 0.0365478, 0.0466921", \
            "0.0262195, 0.0278714, 0.0304036, 0.0357177, 0.0459362", \
            "0.0304591, 0.0315774, 0.0335911, 0.0375849, 0.0457489", \
            "0.0681748, 0.0696205, 0.0718045, 0.0761614, 0.0832304", \
            "0.177496, 0.17878, 0.180904, 0.185274, 0.195149");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.093617, 0.0977136, 0.104512, 0.118103, 0.145191", \
            "0.0588333, 0.064347, 0.0723974, 0.0875366, 0.116091", \
            "-0.0374773, -0.0334066, -0.0266433, -0.0129874, 0.0145793", \
            "-0.293995, -0.289425, -0.281962, -0.267634, -0.240517", \
            "-1.22942, -1.22294, -1.21237, -1.19195, -1.1535");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0522257, 0.0549745, 0.0595151, 0.0685637, 0.0866382", \
            "0.0671374, 0.0689342, 0.0715049, 0.0765882, 0.0909181", \
            "0.0477887, 0.0505098, 0.05504, 0.0644961, 0.083992", \
            "0.0779738, 0.0797129, 0.0825908, 0.088641, 0.100694", \
            "0.186021, 0.188448, 0.192478, 0.200455, 0.215744");
        }
        cell_fall (delay_template) {
          values ( \
            "0.0611821, 0.0638627, 0.0682703, 0.0770298, 0.0940662", \
            "0.0887185, 0.0914872, 0.0959376, 0.104826, 0.121931", \
            "0.18123, 0.184294, 0.189349, 0.199288, 0.217643", \
            "0.483544, 0.487782, 0.494716, 0.508035, 0.532865", \
            "1.47499, 1.48076, 1.4902, 1.50847, 1.54206");
        }
        fall_transition (delay_template) {
          values ( \
            "0.027407, 0.0289371, 0.0314433, 0.0365478, 0.0466921", \
            "0.0262195, 0.0278714, 0.0304036, 0.0357177, 0.0459362", \
            "0.0304591, 0.0315774, 0.0335911, 0.0375849, 0.0457489", \
            "0.0681748, 0.0696205, 0.0718045, 0.0761614, 0.0832304", \
            "0.177496, 0.17878, 0.180904, 0.185274, 0.195149");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0930666, 0.0973447, 0.104402, 0.118379, 0.145917", \
            "0.0528196, 0.0575443, 0.0667713, 0.0846006, 0.115379", \
            "-0.0363381, -0.0322311, -0.025361, -0.0115766, 0.0163223", \
            "-0.293532, -0.288957, -0.281437, -0.267117, -0.239958", \
            "-1.22912, -1.22263, -1.21205, -1.19162, -1.15316");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0546666, 0.057128, 0.0613343, 0.0699149, 0.0875417", \
            "0.0593806, 0.0626971, 0.0674781, 0.0767741, 0.0932799", \
            "0.0483292, 0.0510993, 0.055678, 0.0653182, 0.0846994", \
            "0.0780187, 0.079767, 0.0826387, 0.0887076, 0.100816", \
            "0.185976, 0.188403, 0.192433, 0.200413, 0.215708");
        }
        cell_fall (delay_template) {
          values ( \
            "0.0600299, 0.0627955, 0.0672628, 0.0762005, 0.0934914", \
            "0.0881298, 0.0908143, 0.0953171, 0.104196, 0.121208", \
            "0.182156, 0.185253, 0.190311, 0.200185, 0.218218", \
            "0.483778, 0.488019, 0.494961, 0.508303, 0.533208", \
            "1.47536, 1.481, 1.49044, 1.5087, 1.5423");
        }
        fall_transition (delay_template) {
          values ( \
            "0.0269443, 0.0284758, 0.030995, 0.0361434, 0.0463929", \
            "0.0263436, 0.0278661, 0.0305484, 0.0358495, 0.0461144", \
            "0.0303824, 0.031559, 0.0335787, 0.0376049, 0.0458905", \
            "0.0681032, 0.0695533, 0.0717503, 0.0761117, 0.083158", \
            "0.177749, 0.17874, 0.180865, 0.185228, 0.195103");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0930666, 0.0973447, 0.104402, 0.118379, 0.145917", \
            "0.0528196, 0.0575443, 0.0667713, 0.0846006, 0.115379", \
            "-0.0363381, -0.0322311, -0.025361, -0.0115766, 0.0163223", \
            "-0.293532, -0.288957, -0.281437, -0.267117, -0.239958", \
            "-1.22912, -1.22263, -1.21205, -1.19162, -1.15316");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0546666, 0.057128, 0.0613343, 0.0699149, 0.0875417", \
            "0.0593806, 0.0626971, 0.0674781, 0.0767741, 0.0932799", \
            "0.0483292, 0.0510993, 0.055678, 0.0653182, 0.0846994", \
            "0.0780187, 0.079767, 0.0826387, 0.0887076, 0.100816", \
            "0.185976, 0.188403, 0.192433, 0.200413, 0.215708");
        }
        cell_fall (delay_template) {
          values ( \
            "0.0600299, 0.0627955, 0.0672628, 0.0762005, 0.0934914", \
            "0.0881298, 0.0908143, 0.0953171, 0.104196, 0.121208", \
            "0.182156, 0.185253, 0.190311, 0.200185, 0.218218", \
            "0.483778, 0.488019, 0.494961, 0.508303, 0.533208", \
            "1.47536, 1.481, 1.49044, 1.5087, 1.5423");
        }
        fall_transition (delay_template) {
          values ( \
            "0.0269443, 0.0284758, 0.030995, 0.0361434, 0.0463929", \
            "0.0263436, 0.0278661, 0.0305484, 0.0358495, 0.0461144", \
            "0.0303824, 0.031559, 0.0335787, 0.0376049, 0.0458905", \
            "0.0681032, 0.0695533, 0.0717503, 0.0761117, 0.083158", \
            "0.177749, 0.17874, 0.180865, 0.185228, 0.195103");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 20;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PHI";
        timing_type : falling_edge;
        cell_rise (clock_delay_template) {
          values ( \
            "0.249255, 0.254918, 0.264476, 0.283399, 0.321214", \
            "0.335894, 0.341403, 0.350541, 0.368606, 0.405059", \
            "0.503688, 0.509852, 0.519814, 0.539243, 0.577262", \
            "0.792056, 0.800346, 0.81391, 0.840055, 0.888961", \
            "1.27885, 1.29109, 1.31111, 1.34845, 1.41715");
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.0524995, 0.0555228, 0.0602754, 0.0698211, 0.0888671", \
            "0.0517037, 0.0545445, 0.0593032, 0.0687597, 0.0877812", \
            "0.0598178, 0.062163, 0.0662663, 0.0747137, 0.0917806", \
            "0.0833374, 0.086284, 0.091225, 0.100778, 0.117992", \
            "0.128275, 0.132319, 0.137794, 0.149251, 0.168531");
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.231246, 0.236821, 0.246473, 0.265716, 0.306928", \
            "0.263066, 0.269899, 0.280783, 0.30313, 0.348611", \
            "0.355538, 0.36009, 0.367769, 0.382895, 0.415664", \
            "0.551619, 0.555664, 0.56264, 0.576304, 0.604364", \
            "0.904364, 0.909522, 0.917845, 0.934198, 0.965898");
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.117287, 0.122657, 0.129431, 0.143728, 0.174695", \
            "0.112573, 0.119496, 0.129357, 0.148139, 0.181266", \
            "0.0522171, 0.0559712, 0.0625622, 0.0764019, 0.107435", \
            "0.0488361, 0.051645, 0.0560715, 0.0655452, 0.0842419", \
            "0.0673714, 0.0701596, 0.0747257, 0.0828909, 0.0981532");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0819232, 0.0842264, 0.0881597, 0.0964071, 0.113658", \
            "0.0180067, 0.0216215, 0.0280005, 0.042547, 0.0723271", \
            "-0.0650811, -0.0619735, -0.0568926, -0.0470007, -0.0278516", \
            "-0.364441, -0.35988, -0.352494, -0.338418, -0.312335", \
            "-1.46273, -1.45634, -1.44576, -1.42504, -1.38713");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0625032, 0.0655187, 0.0703017, 0.0795583, 0.097437", \
            "0.0711068, 0.0768253, 0.083718, 0.0944613, 0.112625", \
            "0.051847, 0.0538617, 0.0573651, 0.0649843, 0.0816464", \
            "0.111164, 0.113129, 0.116301, 0.122292, 0.134297", \
            "0.31794, 0.319557, 0.322554, 0.32855, 0.339195");
        }
        cell_fall (delay_template) {
          values ( \
            "0.143373, 0.149112, 0.158695, 0.177855, 0.2163", \
            "0.161647, 0.168292, 0.179099, 0.200054, 0.240533", \
            "0.236221, 0.242692, 0.253704, 0.275827, 0.319898", \
            "0.579647, 0.585635, 0.595386, 0.614141, 0.65201", \
            "1.72989, 1.73807, 1.75147, 1.77756, 1.82712");
        }
        fall_transition (delay_template) {
          values ( \
            "0.109058, 0.113819, 0.121621, 0.137324, 0.168572", \
            "0.0947223, 0.100045, 0.108806, 0.12611, 0.159933", \
            "0.0797419, 0.0842987, 0.0923544, 0.109144, 0.142857", \
            "0.125031, 0.127761, 0.132687, 0.142951, 0.16424", \
            "0.333143, 0.336231, 0.341327, 0.350706, 0.367423");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.0819232, 0.0842264, 0.0881597, 0.0964071, 0.113658", \
            "0.0180067, 0.0216215, 0.0280005, 0.042547, 0.0723271", \
            "-0.0650811, -0.0619735, -0.0568926, -0.0470007, -0.0278516", \
            "-0.364441, -0.35988, -0.352494, -0.338418, -0.312335", \
            "-1.46273, -1.45634, -1.44576, -1.42504, -1.38713");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0625032, 0.0655187, 0.0703017, 0.0795583, 0.097437", \
            "0.0711068, 0.0768253, 0.083718, 0.0944613, 0.112625", \
            "0.051847, 0.0538617, 0.0573651, 0.0649843, 0.0816464", \
            "0.111164, 0.113129, 0.116301, 0.122292, 0.134297", \
            "0.31794, 0.319557, 0.322554, 0.32855, 0.339195");
        }
        cell_fall (delay_template) {
          values ( \
            "0.143373, 0.149112, 0.158695, 0.177855, 0.2163", \
            "0.161647, 0.168292, 0.179099, 0.200054, 0.240533", \
            "0.236221, 0.242692, 0.253704, 0.275827, 0.319898", \
            "0.579647, 0.585635, 0.595386, 0.614141, 0.65201", \
            "1.72989, 1.73807, 1.75147, 1.77756, 1.82712");
        }
        fall_transition (delay_template) {
          values ( \
            "0.109058, 0.113819, 0.121621, 0.137324, 0.168572", \
            "0.0947223, 0.100045, 0.108806, 0.12611, 0.159933", \
            "0.0797419, 0.0842987, 0.0923544, 0.109144, 0.142857", \
            "0.125031, 0.127761, 0.132687, 0.142951, 0.16424", \
            "0.333143, 0.336231, 0.341327, 0.350706, 0.367423");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.109769, 0.112325, 0.116568, 0.124965, 0.141982", \
            "0.0630254, 0.0688956, 0.0758419, 0.0873074, 0.107557", \
            "-0.0443081, -0.0411317, -0.0359097, -0.0256684, -0.00562355", \
            "-0.321851, -0.317522, -0.31066, -0.297404, -0.273296", \
            "-1.3377, -1.3316, -1.32165, -1.3025, -1.26664");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0616173, 0.0653718, 0.0713896, 0.0826647, 0.103325", \
            "0.10694, 0.108467, 0.11112, 0.116886, 0.128262", \
            "0.059231, 0.0617769, 0.0659591, 0.0744676, 0.0927195", \
            "0.109565, 0.111517, 0.114736, 0.120859, 0.133019", \
            "0.28227, 0.285084, 0.289563, 0.297856, 0.313625");
        }
        cell_fall (delay_template) {
          values ( \
            "0.158637, 0.164442, 0.174078, 0.193248, 0.231414", \
            "0.178231, 0.18507, 0.196113, 0.217455, 0.258195", \
            "0.249574, 0.256329, 0.26757, 0.290395, 0.335298", \
            "0.563122, 0.569659, 0.580336, 0.600961, 0.640826", \
            "1.62454, 1.63239, 1.64583, 1.67194, 1.72277");
        }
        fall_transition (delay_template) {
          values ( \
            "0.103678, 0.10879, 0.117185, 0.133676, 0.166046", \
            "0.0909674, 0.0963535, 0.105311, 0.122996, 0.157437", \
            "0.0793124, 0.0841158, 0.0920357, 0.108606, 0.142225", \
            "0.117705, 0.120413, 0.125475, 0.136143, 0.15911", \
            "0.28286, 0.286159, 0.292802, 0.305152, 0.329314");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "0.109769, 0.112325, 0.116568, 0.124965, 0.141982", \
            "0.0630254, 0.0688956, 0.0758419, 0.0873074, 0.107557", \
            "-0.0443081, -0.0411317, -0.0359097, -0.0256684, -0.00562355", \
            "-0.321851, -0.317522, -0.31066, -0.297404, -0.273296", \
            "-1.3377, -1.3316, -1.32165, -1.3025, -1.26664");
        }
        rise_transition (delay_template) {
          values ( \
            "0.0616173, 0.0653718, 0.0713896, 0.0826647, 0.103325", \
            "0.10694, 0.108467, 0.11112, 0.116886, 0.128262", \
            "0.059231, 0.0617769, 0.0659591, 0.0744676, 0.0927195", \
            "0.109565, 0.111517, 0.114736, 0.120859, 0.133019", \
            "0.28227, 0.285084, 0.289563, 0.297856, 0.313625");
        }
        cell_fall (delay_template) {
          values ( \
            "0.158637, 0.164442, 0.174078, 0.193248, 0.231414", \
            "0.178231, 0.18507, 0.196113, 0.217455, 0.258195", \
            "0.249574, 0.256329, 0.26757, 0.290395, 0.335298", \
            "0.563122, 0.569659, 0.580336, 0.600961, 0.640826", \
            "1.62454, 1.63239, 1.64583, 1.67194, 1.72277");
        }
        fall_transition (delay_template) {
          values ( \
            "0.103678, 0.10879, 0.117185, 0.133676, 0.166046", \
            "0.0909674, 0.0963535, 0.105311, 0.122996, 0.157437", \
            "0.0793124, 0.0841158, 0.0920357, 0.108606, 0.142225", \
            "0.117705, 0.120413, 0.125475, 0.136143, 0.15911", \
            "0.28286, 0.286159, 0.292802, 0.305152, 0.329314");
        }
      }
    }
  }
}
