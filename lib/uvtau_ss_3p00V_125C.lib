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
    cell_leakage_power : 8129620.560;
    leakage_power () {
      when : "!A & AN";
      value : 8129620.560;
    }
    leakage_power () {
      when : "A & !AN";
      value : 8129620.560;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00818;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00818;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.41472;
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
          "0.00336, 0.00364, 0.00408, 0.00491, 0.00705",\
          "0.00465, 0.00480, 0.00508, 0.00570, 0.00759",\
          "0.00796, 0.00819, 0.00856, 0.00925, 0.01099",\
          "0.00908, 0.00933, 0.00974, 0.01052, 0.01269");
        }
        rise_transition (delay_5x5) {
          values ("0.00825, 0.00833, 0.00852, 0.00898, 0.01065",\
          "0.01101, 0.01102, 0.01110, 0.01139, 0.01270",\
          "0.01961, 0.01957, 0.01950, 0.01944, 0.01969",\
          "0.03193, 0.03184, 0.03164, 0.03121, 0.02991",\
          "0.03042, 0.03044, 0.03047, 0.03060, 0.03124");
        }
        cell_fall (delay_5x5) {
          values ("0.00916, 0.00982, 0.01092, 0.01313, 0.01963",\
          "0.00911, 0.00968, 0.01068, 0.01281, 0.01943",\
          "0.00908, 0.00956, 0.01039, 0.01220, 0.01826",\
          "0.00959, 0.00998, 0.01064, 0.01205, 0.01695",\
          "0.01065, 0.01098, 0.01155, 0.01273, 0.01659");
        }
        fall_transition (delay_5x5) {
          values ("0.00694, 0.00777, 0.00915, 0.01190, 0.01990",\
          "0.00659, 0.00738, 0.00875, 0.01155, 0.01987",\
          "0.00792, 0.00840, 0.00933, 0.01154, 0.01954",\
          "0.01264, 0.01286, 0.01332, 0.01453, 0.02017",\
          "0.02388, 0.02393, 0.02406, 0.02447, 0.02702");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ("-0.01097, -0.01090, -0.01078, -0.01052, -0.00973",\
          "-0.01123, -0.01114, -0.01100, -0.01073, -0.00995",\
          "-0.01203, -0.01196, -0.01183, -0.01155, -0.01071",\
          "-0.01349, -0.01347, -0.01342, -0.01328, -0.01259",\
          "-0.01604, -0.01603, -0.01601, -0.01597, -0.01572");
        }
        fall_power (energy_5x5) {
          values ("-0.01086, -0.01079, -0.01067, -0.01041, -0.00962",\
          "-0.01111, -0.01103, -0.01089, -0.01061, -0.00984",\
          "-0.01191, -0.01184, -0.01172, -0.01143, -0.01060",\
          "-0.01338, -0.01335, -0.01330, -0.01316, -0.01247",\
          "-0.01593, -0.01592, -0.01590, -0.01585, -0.01560");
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
          values ("0.00485, 0.00511, 0.00553, 0.00631, 0.00834",\
          "0.00334, 0.00362, 0.00406, 0.00489, 0.00703",\
          "0.00463, 0.00478, 0.00505, 0.00567, 0.00757",\
          "0.00793, 0.00816, 0.00853, 0.00922, 0.01097",\
          "0.00905, 0.00930, 0.00970, 0.01049, 0.01266");
        }
        rise_transition (delay_5x5) {
          values ("0.00822, 0.00829, 0.00849, 0.00895, 0.01061",\
          "0.01096, 0.01098, 0.01106, 0.01135, 0.01267",\
          "0.01958, 0.01954, 0.01948, 0.01941, 0.01966",\
          "0.03193, 0.03184, 0.03165, 0.03121, 0.02990",\
          "0.03041, 0.03042, 0.03046, 0.03058, 0.03122");
        }
        cell_fall (delay_5x5) {
          values ("0.00914, 0.00980, 0.01090, 0.01311, 0.01961",\
          "0.00909, 0.00966, 0.01065, 0.01279, 0.01941",\
          "0.00906, 0.00953, 0.01037, 0.01218, 0.01823",\
          "0.00956, 0.00995, 0.01061, 0.01202, 0.01692",\
          "0.01062, 0.01095, 0.01151, 0.01269, 0.01655");
        }
        fall_transition (delay_5x5) {
          values ("0.00694, 0.00776, 0.00915, 0.01190, 0.01991",\
          "0.00659, 0.00738, 0.00875, 0.01155, 0.01987",\
          "0.00791, 0.00839, 0.00932, 0.01153, 0.01954",\
          "0.01262, 0.01284, 0.01331, 0.01452, 0.02017",\
          "0.02387, 0.02392, 0.02404, 0.02445, 0.02701");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          values ("-0.01086, -0.01079, -0.01067, -0.01041, -0.00962",\
          "-0.01111, -0.01103, -0.01089, -0.01061, -0.00984",\
          "-0.01191, -0.01184, -0.01172, -0.01143, -0.01060",\
          "-0.01338, -0.01335, -0.01330, -0.01316, -0.01247",\
          "-0.01593, -0.01592, -0.01590, -0.01585, -0.01560");
        }
        fall_power (energy_5x5) {
          values ("-0.01097, -0.01090, -0.01078, -0.01052, -0.00973",\
          "-0.01123, -0.01114, -0.01100, -0.01073, -0.00995",\
          "-0.01203, -0.01196, -0.01183, -0.01155, -0.01071",\
          "-0.01349, -0.01347, -0.01342, -0.01328, -0.01259",\
          "-0.01604, -0.01603, -0.01601, -0.01597, -0.01572");
        }
      }
    }
  }
  cell (ITAIL_PD) {
    area : 215.9136;
    cell_leakage_power : 0.044;
    leakage_power () {
      when : "!PD";
      value : 0.011;
    }
    leakage_power () {
      when : "PD";
      value : 0.076;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (PD) {
      direction : input;
      capacitance : 0.01243;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (IREF) {
      direction : input;
      capacitance : 0.03324;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00085;
    }
    pin (VBN) {
      direction : output;
    }
  }
}
