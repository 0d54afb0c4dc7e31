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
    area : 1117.6704;
    cell_leakage_power : 7957257.150;
    leakage_power () {
      when : "!A & AN";
      value : 7957257.150;
    }
    leakage_power () {
      when : "A & !AN";
      value : 7957257.150;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00811;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00811;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.47308;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00409;
    }
    pin (Y) {
      direction : output;
      function : "A & !AN";
      max_capacitance : 0.0300;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          index_1 ("0.00791, 0.00873, 0.01004, 0.01164, 0.01339");
          values ("0.00742, 0.00780, 0.00850, 0.01012, 0.01605",\
          "0.00700, 0.00737, 0.00807, 0.00968, 0.01562",\
          "0.00649, 0.00686, 0.00755, 0.00915, 0.01506",\
          "0.00590, 0.00627, 0.00696, 0.00854, 0.01442",\
          "0.00525, 0.00561, 0.00629, 0.00785, 0.01370");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00791, 0.00873, 0.01004, 0.01164, 0.01339");
          values ("0.00843, 0.00853, 0.00889, 0.01041, 0.01828",\
          "0.00837, 0.00848, 0.00884, 0.01037, 0.01827",\
          "0.00837, 0.00846, 0.00883, 0.01035, 0.01826",\
          "0.00843, 0.00852, 0.00889, 0.01037, 0.01823",\
          "0.00855, 0.00864, 0.00900, 0.01044, 0.01820");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          index_1 ("0.00791, 0.00873, 0.01004, 0.01164, 0.01339");
          values ("-0.01143, -0.01141, -0.01138, -0.01125, -0.01053",\
          "-0.01136, -0.01134, -0.01131, -0.01118, -0.01046",\
          "-0.01128, -0.01126, -0.01122, -0.01109, -0.01038",\
          "-0.01118, -0.01116, -0.01113, -0.01099, -0.01028",\
          "-0.01108, -0.01106, -0.01102, -0.01089, -0.01019");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00785, 0.00867, 0.00999, 0.01160, 0.01337");
          values ("0.00482, 0.00504, 0.00539, 0.00610, 0.00794",\
          "0.00450, 0.00471, 0.00506, 0.00576, 0.00759",\
          "0.00405, 0.00426, 0.00461, 0.00529, 0.00711",\
          "0.00352, 0.00372, 0.00406, 0.00474, 0.00654",\
          "0.00290, 0.00311, 0.00345, 0.00411, 0.00589");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00785, 0.00867, 0.00999, 0.01160, 0.01337");
          values ("0.01066, 0.01051, 0.01033, 0.01015, 0.01064",\
          "0.01094, 0.01080, 0.01061, 0.01040, 0.01086",\
          "0.01130, 0.01116, 0.01096, 0.01075, 0.01115",\
          "0.01168, 0.01154, 0.01134, 0.01111, 0.01146",\
          "0.01202, 0.01189, 0.01170, 0.01147, 0.01176");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00785, 0.00867, 0.00999, 0.01160, 0.01337");
          values ("-0.01157, -0.01155, -0.01152, -0.01139, -0.01067",\
          "-0.01150, -0.01148, -0.01145, -0.01132, -0.01060",\
          "-0.01142, -0.01140, -0.01136, -0.01123, -0.01051",\
          "-0.01132, -0.01130, -0.01126, -0.01113, -0.01042",\
          "-0.01122, -0.01120, -0.01116, -0.01103, -0.01033");
        }
      }
    }
    pin (YN) {
      direction : output;
      function : "AN & !A";
      max_capacitance : 0.0300;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          index_1 ("0.00785, 0.00867, 0.00999, 0.01160, 0.01337");
          values ("0.00742, 0.00780, 0.00850, 0.01011, 0.01605",\
          "0.00699, 0.00738, 0.00807, 0.00968, 0.01562",\
          "0.00650, 0.00686, 0.00755, 0.00915, 0.01506",\
          "0.00591, 0.00628, 0.00696, 0.00855, 0.01443",\
          "0.00526, 0.00562, 0.00630, 0.00786, 0.01371");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00785, 0.00867, 0.00999, 0.01160, 0.01337");
          values ("0.00837, 0.00848, 0.00884, 0.01037, 0.01827",\
          "0.00831, 0.00842, 0.00879, 0.01033, 0.01826",\
          "0.00832, 0.00841, 0.00878, 0.01032, 0.01824",\
          "0.00839, 0.00847, 0.00885, 0.01034, 0.01822",\
          "0.00851, 0.00860, 0.00896, 0.01041, 0.01819");
        }
      }
      internal_power () {
        related_pin : "AN";
        fall_power (energy_5x5) {
          index_1 ("0.00785, 0.00867, 0.00999, 0.01160, 0.01337");
          values ("-0.01157, -0.01155, -0.01152, -0.01139, -0.01067",\
          "-0.01150, -0.01148, -0.01145, -0.01132, -0.01060",\
          "-0.01142, -0.01140, -0.01136, -0.01123, -0.01051",\
          "-0.01132, -0.01130, -0.01126, -0.01113, -0.01042",\
          "-0.01122, -0.01120, -0.01116, -0.01103, -0.01033");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00791, 0.00873, 0.01004, 0.01164, 0.01339");
          values ("0.00478, 0.00500, 0.00535, 0.00606, 0.00790",\
          "0.00445, 0.00466, 0.00501, 0.00571, 0.00755",\
          "0.00400, 0.00422, 0.00456, 0.00525, 0.00707",\
          "0.00347, 0.00367, 0.00401, 0.00469, 0.00649",\
          "0.00285, 0.00305, 0.00339, 0.00405, 0.00584");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00791, 0.00873, 0.01004, 0.01164, 0.01339");
          values ("0.01061, 0.01047, 0.01028, 0.01010, 0.01060",\
          "0.01090, 0.01075, 0.01056, 0.01036, 0.01081",\
          "0.01125, 0.01110, 0.01092, 0.01070, 0.01111",\
          "0.01163, 0.01149, 0.01129, 0.01106, 0.01142",\
          "0.01197, 0.01183, 0.01164, 0.01142, 0.01171");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00791, 0.00873, 0.01004, 0.01164, 0.01339");
          values ("-0.01143, -0.01141, -0.01138, -0.01125, -0.01053",\
          "-0.01136, -0.01134, -0.01131, -0.01118, -0.01046",\
          "-0.01128, -0.01126, -0.01122, -0.01109, -0.01038",\
          "-0.01118, -0.01116, -0.01113, -0.01099, -0.01028",\
          "-0.01108, -0.01106, -0.01102, -0.01089, -0.01019");
        }
      }
    }
  }
  cell (ITAIL_PD) {
    area : 546.1344;
    cell_leakage_power : 0.973;
    leakage_power () {
      when : "!PD";
      value : 1.010;
    }
    leakage_power () {
      when : "PD";
      value : 0.937;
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
