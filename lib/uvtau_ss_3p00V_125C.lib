/* uvtau_ss_3p00V_125C.lib  uvtau cells at ss, 3 V, 125 C
   Written by python -m uvtau.characterize from ngspice runs on the klayout-pex netlists.
   ECL inputs are driven by a DLYE_X1 stage, and each table's index_1 is the
   input slew measured at the pin for that edge. */

library (uvtau_ss_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  operating_conditions (ss) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  default_operating_conditions : ss;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.05");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.05");
  }
  cell (DLYE_X1) {
    area : 1016.0640;
    cell_leakage_power : 8084383.425;
    leakage_power () {
      when : "!A & AN";
      value : 8084383.440;
    }
    leakage_power () {
      when : "A & !AN";
      value : 8084383.410;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00815;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00815;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.41591;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00374;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.0500;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00901, 0.00950, 0.01049, 0.01303, 0.01787");
          values ("0.00819, 0.00845, 0.00886, 0.00964, 0.01170",\
          "0.00858, 0.00883, 0.00924, 0.01002, 0.01209",\
          "0.00952, 0.00976, 0.01015, 0.01092, 0.01298",\
          "0.01241, 0.01261, 0.01294, 0.01361, 0.01553",\
          "0.01720, 0.01742, 0.01778, 0.01845, 0.02029");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00901, 0.00950, 0.01049, 0.01303, 0.01787");
          values ("0.00923, 0.00930, 0.00950, 0.00994, 0.01156",\
          "0.01061, 0.01066, 0.01079, 0.01113, 0.01256",\
          "0.01266, 0.01266, 0.01271, 0.01291, 0.01400",\
          "0.01680, 0.01676, 0.01673, 0.01672, 0.01716",\
          "0.02184, 0.02177, 0.02168, 0.02152, 0.02151");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.00863, 0.01303, 0.01853, 0.03054, 0.05193");
          values ("0.00720, 0.00775, 0.00871, 0.01074, 0.01727",\
          "0.00526, 0.00579, 0.00672, 0.00869, 0.01507",\
          "0.00270, 0.00320, 0.00408, 0.00597, 0.01217",\
          "-0.00297, -0.00251, -0.00170, 0.00003, 0.00590",\
          "-0.01306, -0.01262, -0.01187, -0.01029, -0.00497");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00863, 0.01303, 0.01853, 0.03054, 0.05193");
          values ("0.00712, 0.00778, 0.00900, 0.01164, 0.02013",\
          "0.00730, 0.00791, 0.00902, 0.01153, 0.01982",\
          "0.00768, 0.00822, 0.00925, 0.01159, 0.01957",\
          "0.00889, 0.00933, 0.01014, 0.01213, 0.01950",\
          "0.01204, 0.01228, 0.01280, 0.01417, 0.02019");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00901, 0.00950, 0.01049, 0.01303, 0.01787");
          values ("-0.01071, -0.01064, -0.01051, -0.01025, -0.00951",\
          "-0.01048, -0.01041, -0.01029, -0.01004, -0.00929",\
          "-0.01018, -0.01012, -0.01001, -0.00977, -0.00903",\
          "-0.00957, -0.00953, -0.00945, -0.00926, -0.00857",\
          "-0.00850, -0.00848, -0.00843, -0.00831, -0.00778");
        }
        fall_power (energy_5x5) {
          index_1 ("0.00863, 0.01303, 0.01853, 0.03054, 0.05193");
          values ("-0.01059, -0.01052, -0.01039, -0.01013, -0.00939",\
          "-0.01036, -0.01029, -0.01017, -0.00992, -0.00917",\
          "-0.01005, -0.01000, -0.00989, -0.00965, -0.00891",\
          "-0.00944, -0.00940, -0.00932, -0.00914, -0.00845",\
          "-0.00838, -0.00835, -0.00831, -0.00819, -0.00766");
        }
      }
    }
    pin (YN) {
      direction : output;
      function : "AN";
      max_capacitance : 0.0500;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00896, 0.00946, 0.01046, 0.01299, 0.01784");
          values ("0.00820, 0.00846, 0.00887, 0.00965, 0.01171",\
          "0.00858, 0.00884, 0.00925, 0.01003, 0.01209",\
          "0.00951, 0.00975, 0.01015, 0.01091, 0.01297",\
          "0.01239, 0.01259, 0.01292, 0.01359, 0.01552",\
          "0.01718, 0.01740, 0.01775, 0.01842, 0.02026");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00896, 0.00946, 0.01046, 0.01299, 0.01784");
          values ("0.00919, 0.00926, 0.00946, 0.00991, 0.01153",\
          "0.01057, 0.01062, 0.01075, 0.01109, 0.01252",\
          "0.01261, 0.01261, 0.01266, 0.01286, 0.01395",\
          "0.01675, 0.01672, 0.01668, 0.01667, 0.01712",\
          "0.02182, 0.02175, 0.02165, 0.02149, 0.02148");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.00861, 0.01302, 0.01854, 0.03055, 0.05194");
          values ("0.00721, 0.00776, 0.00871, 0.01074, 0.01728",\
          "0.00527, 0.00580, 0.00673, 0.00870, 0.01508",\
          "0.00271, 0.00321, 0.00409, 0.00598, 0.01218",\
          "-0.00296, -0.00250, -0.00169, 0.00004, 0.00591",\
          "-0.01305, -0.01261, -0.01186, -0.01028, -0.00496");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00861, 0.01302, 0.01854, 0.03055, 0.05194");
          values ("0.00711, 0.00777, 0.00899, 0.01164, 0.02014",\
          "0.00728, 0.00789, 0.00901, 0.01152, 0.01983",\
          "0.00767, 0.00821, 0.00923, 0.01159, 0.01957",\
          "0.00888, 0.00931, 0.01013, 0.01212, 0.01950",\
          "0.01202, 0.01226, 0.01278, 0.01414, 0.02018");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00896, 0.00946, 0.01046, 0.01299, 0.01784");
          values ("-0.01059, -0.01052, -0.01039, -0.01013, -0.00939",\
          "-0.01036, -0.01029, -0.01017, -0.00992, -0.00917",\
          "-0.01005, -0.01000, -0.00989, -0.00965, -0.00891",\
          "-0.00944, -0.00940, -0.00932, -0.00914, -0.00845",\
          "-0.00838, -0.00835, -0.00831, -0.00819, -0.00766");
        }
        fall_power (energy_5x5) {
          index_1 ("0.00861, 0.01302, 0.01854, 0.03055, 0.05194");
          values ("-0.01071, -0.01064, -0.01051, -0.01025, -0.00951",\
          "-0.01048, -0.01041, -0.01029, -0.01004, -0.00929",\
          "-0.01018, -0.01012, -0.01001, -0.00977, -0.00903",\
          "-0.00957, -0.00953, -0.00945, -0.00926, -0.00857",\
          "-0.00850, -0.00848, -0.00843, -0.00831, -0.00778");
        }
      }
    }
  }
  cell (ITAIL_PD) {
    area : 546.1344;
    cell_leakage_power : 0.388;
    leakage_power () {
      when : "!PD";
      value : 0.425;
    }
    leakage_power () {
      when : "PD";
      value : 0.352;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (PD) {
      direction : input;
      capacitance : 0.03190;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (IREF) {
      direction : input;
      capacitance : 0.04688;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00201;
    }
    pin (VBN) {
      direction : output;
    }
  }
}
