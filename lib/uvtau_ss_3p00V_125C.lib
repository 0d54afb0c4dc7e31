/* uvtau_ss_3p00V_125C.lib  uvtau cells at ss, 3 V, 125 C
   Written by python -m uvtau.characterize from ngspice runs on the klayout-pex netlists. */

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
    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.05");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.05");
  }
  cell (DLYE_X1) {
    area : 1016.0640;
    cell_leakage_power : 8079246.960;
    leakage_power () {
      when : "!A & AN";
      value : 8079246.960;
    }
    leakage_power () {
      when : "A & !AN";
      value : 8079246.960;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00816;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00816;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.41488;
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
          values ("0.00487, 0.00513, 0.00555, 0.00633, 0.00836",\
          "0.00335, 0.00362, 0.00407, 0.00489, 0.00704",\
          "0.00460, 0.00475, 0.00503, 0.00566, 0.00757",\
          "0.00795, 0.00818, 0.00855, 0.00924, 0.01098",\
          "0.00908, 0.00933, 0.00974, 0.01053, 0.01270");
        }
        rise_transition (delay_5x5) {
          values ("0.00825, 0.00834, 0.00853, 0.00899, 0.01065",\
          "0.01100, 0.01102, 0.01109, 0.01139, 0.01271",\
          "0.01962, 0.01958, 0.01951, 0.01946, 0.01971",\
          "0.03209, 0.03198, 0.03179, 0.03135, 0.03006",\
          "0.03042, 0.03043, 0.03047, 0.03060, 0.03124");
        }
        cell_fall (delay_5x5) {
          values ("0.00917, 0.00983, 0.01093, 0.01314, 0.01965",\
          "0.00912, 0.00969, 0.01068, 0.01282, 0.01945",\
          "0.00909, 0.00957, 0.01040, 0.01222, 0.01827",\
          "0.00959, 0.00998, 0.01065, 0.01206, 0.01696",\
          "0.01065, 0.01098, 0.01155, 0.01273, 0.01660");
        }
        fall_transition (delay_5x5) {
          values ("0.00695, 0.00778, 0.00917, 0.01192, 0.01993",\
          "0.00659, 0.00739, 0.00875, 0.01156, 0.01989",\
          "0.00791, 0.00839, 0.00932, 0.01153, 0.01955",\
          "0.01261, 0.01284, 0.01330, 0.01452, 0.02017",\
          "0.02383, 0.02388, 0.02401, 0.02442, 0.02699");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ("-0.01106, -0.01099, -0.01086, -0.01061, -0.00982",\
          "-0.01131, -0.01123, -0.01109, -0.01081, -0.01004",\
          "-0.01212, -0.01205, -0.01192, -0.01164, -0.01080",\
          "-0.01359, -0.01357, -0.01352, -0.01338, -0.01268",\
          "-0.01616, -0.01615, -0.01613, -0.01608, -0.01583");
        }
        fall_power (energy_5x5) {
          values ("-0.01095, -0.01088, -0.01075, -0.01050, -0.00971",\
          "-0.01120, -0.01112, -0.01097, -0.01070, -0.00993",\
          "-0.01201, -0.01194, -0.01181, -0.01152, -0.01069",\
          "-0.01348, -0.01345, -0.01340, -0.01326, -0.01257",\
          "-0.01604, -0.01603, -0.01601, -0.01596, -0.01571");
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
          values ("0.00486, 0.00512, 0.00554, 0.00632, 0.00835",\
          "0.00333, 0.00361, 0.00405, 0.00488, 0.00702",\
          "0.00457, 0.00473, 0.00500, 0.00563, 0.00754",\
          "0.00792, 0.00816, 0.00853, 0.00922, 0.01096",\
          "0.00905, 0.00930, 0.00970, 0.01049, 0.01266");
        }
        rise_transition (delay_5x5) {
          values ("0.00822, 0.00830, 0.00849, 0.00896, 0.01062",\
          "0.01096, 0.01097, 0.01105, 0.01135, 0.01268",\
          "0.01959, 0.01955, 0.01949, 0.01943, 0.01968",\
          "0.03209, 0.03198, 0.03180, 0.03135, 0.03005",\
          "0.03040, 0.03042, 0.03045, 0.03058, 0.03122");
        }
        cell_fall (delay_5x5) {
          values ("0.00915, 0.00981, 0.01091, 0.01312, 0.01963",\
          "0.00910, 0.00967, 0.01066, 0.01280, 0.01942",\
          "0.00907, 0.00954, 0.01038, 0.01219, 0.01824",\
          "0.00956, 0.00995, 0.01062, 0.01203, 0.01693",\
          "0.01062, 0.01095, 0.01151, 0.01269, 0.01657");
        }
        fall_transition (delay_5x5) {
          values ("0.00695, 0.00778, 0.00916, 0.01192, 0.01994",\
          "0.00659, 0.00738, 0.00875, 0.01156, 0.01990",\
          "0.00790, 0.00838, 0.00932, 0.01153, 0.01955",\
          "0.01259, 0.01282, 0.01329, 0.01450, 0.02017",\
          "0.02381, 0.02386, 0.02399, 0.02441, 0.02698");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          values ("-0.01095, -0.01088, -0.01075, -0.01050, -0.00971",\
          "-0.01120, -0.01112, -0.01097, -0.01070, -0.00993",\
          "-0.01201, -0.01194, -0.01181, -0.01152, -0.01069",\
          "-0.01348, -0.01345, -0.01340, -0.01326, -0.01257",\
          "-0.01604, -0.01603, -0.01601, -0.01596, -0.01571");
        }
        fall_power (energy_5x5) {
          values ("-0.01106, -0.01099, -0.01086, -0.01061, -0.00982",\
          "-0.01131, -0.01123, -0.01109, -0.01081, -0.01004",\
          "-0.01212, -0.01205, -0.01192, -0.01164, -0.01080",\
          "-0.01359, -0.01357, -0.01352, -0.01338, -0.01268",\
          "-0.01616, -0.01615, -0.01613, -0.01608, -0.01583");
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
