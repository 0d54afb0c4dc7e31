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
    cell_leakage_power : 7940408.760;
    leakage_power () {
      when : "!A & AN";
      value : 7940408.760;
    }
    leakage_power () {
      when : "A & !AN";
      value : 7940408.760;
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
      capacitance : 0.47475;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00374;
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
          index_1 ("0.00693, 0.00795, 0.00952, 0.01134, 0.01326");
          values ("0.00673, 0.00717, 0.00796, 0.00976, 0.01623",\
          "0.00633, 0.00674, 0.00754, 0.00933, 0.01578",\
          "0.00579, 0.00621, 0.00700, 0.00877, 0.01519",\
          "0.00518, 0.00559, 0.00637, 0.00812, 0.01449",\
          "0.00449, 0.00491, 0.00566, 0.00739, 0.01372");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00693, 0.00795, 0.00952, 0.01134, 0.01326");
          values ("0.00756, 0.00766, 0.00811, 0.00992, 0.01839",\
          "0.00752, 0.00764, 0.00809, 0.00988, 0.01838",\
          "0.00757, 0.00767, 0.00811, 0.00988, 0.01835",\
          "0.00769, 0.00779, 0.00822, 0.00992, 0.01832",\
          "0.00786, 0.00796, 0.00836, 0.01001, 0.01829");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          index_1 ("0.00693, 0.00795, 0.00952, 0.01134, 0.01326");
          values ("-0.01070, -0.01069, -0.01065, -0.01051, -0.00977",\
          "-0.01064, -0.01062, -0.01058, -0.01043, -0.00970",\
          "-0.01055, -0.01054, -0.01049, -0.01035, -0.00962",\
          "-0.01046, -0.01044, -0.01039, -0.01025, -0.00953",\
          "-0.01036, -0.01034, -0.01030, -0.01015, -0.00944");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00686, 0.00789, 0.00948, 0.01131, 0.01323");
          values ("0.00430, 0.00457, 0.00503, 0.00592, 0.00821",\
          "0.00396, 0.00423, 0.00468, 0.00556, 0.00783",\
          "0.00347, 0.00372, 0.00417, 0.00504, 0.00730",\
          "0.00288, 0.00313, 0.00357, 0.00442, 0.00667",\
          "0.00223, 0.00248, 0.00290, 0.00373, 0.00597");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00686, 0.00789, 0.00948, 0.01131, 0.01323");
          values ("0.00956, 0.00943, 0.00927, 0.00931, 0.01066",\
          "0.00994, 0.00980, 0.00963, 0.00965, 0.01093",\
          "0.01040, 0.01027, 0.01010, 0.01008, 0.01127",\
          "0.01087, 0.01073, 0.01056, 0.01053, 0.01164",\
          "0.01131, 0.01119, 0.01103, 0.01098, 0.01201");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00686, 0.00789, 0.00948, 0.01131, 0.01323");
          values ("-0.01081, -0.01080, -0.01076, -0.01061, -0.00987",\
          "-0.01074, -0.01073, -0.01068, -0.01054, -0.00980",\
          "-0.01066, -0.01064, -0.01060, -0.01045, -0.00973",\
          "-0.01057, -0.01055, -0.01050, -0.01036, -0.00963",\
          "-0.01047, -0.01045, -0.01040, -0.01026, -0.00954");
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
          index_1 ("0.00686, 0.00789, 0.00948, 0.01131, 0.01323");
          values ("0.00672, 0.00716, 0.00795, 0.00975, 0.01622",\
          "0.00632, 0.00674, 0.00754, 0.00933, 0.01578",\
          "0.00580, 0.00622, 0.00700, 0.00877, 0.01520",\
          "0.00519, 0.00560, 0.00638, 0.00812, 0.01450",\
          "0.00450, 0.00492, 0.00567, 0.00740, 0.01373");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00686, 0.00789, 0.00948, 0.01131, 0.01323");
          values ("0.00750, 0.00761, 0.00807, 0.00988, 0.01838",\
          "0.00746, 0.00759, 0.00804, 0.00985, 0.01837",\
          "0.00752, 0.00762, 0.00806, 0.00985, 0.01834",\
          "0.00764, 0.00774, 0.00817, 0.00989, 0.01831",\
          "0.00781, 0.00792, 0.00832, 0.00998, 0.01828");
        }
      }
      internal_power () {
        related_pin : "AN";
        fall_power (energy_5x5) {
          index_1 ("0.00686, 0.00789, 0.00948, 0.01131, 0.01323");
          values ("-0.01081, -0.01080, -0.01076, -0.01061, -0.00987",\
          "-0.01074, -0.01073, -0.01068, -0.01054, -0.00980",\
          "-0.01066, -0.01064, -0.01060, -0.01045, -0.00973",\
          "-0.01057, -0.01055, -0.01050, -0.01036, -0.00963",\
          "-0.01047, -0.01045, -0.01040, -0.01026, -0.00954");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00693, 0.00795, 0.00952, 0.01134, 0.01326");
          values ("0.00426, 0.00453, 0.00499, 0.00588, 0.00817",\
          "0.00392, 0.00418, 0.00464, 0.00552, 0.00779",\
          "0.00342, 0.00367, 0.00412, 0.00499, 0.00726",\
          "0.00283, 0.00308, 0.00351, 0.00437, 0.00662",\
          "0.00217, 0.00242, 0.00284, 0.00368, 0.00592");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00693, 0.00795, 0.00952, 0.01134, 0.01326");
          values ("0.00952, 0.00939, 0.00922, 0.00927, 0.01063",\
          "0.00989, 0.00976, 0.00959, 0.00960, 0.01089",\
          "0.01035, 0.01022, 0.01005, 0.01004, 0.01123",\
          "0.01082, 0.01068, 0.01050, 0.01048, 0.01160",\
          "0.01126, 0.01114, 0.01098, 0.01093, 0.01196");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00693, 0.00795, 0.00952, 0.01134, 0.01326");
          values ("-0.01070, -0.01069, -0.01065, -0.01051, -0.00977",\
          "-0.01064, -0.01062, -0.01058, -0.01043, -0.00970",\
          "-0.01055, -0.01054, -0.01049, -0.01035, -0.00962",\
          "-0.01046, -0.01044, -0.01039, -0.01025, -0.00953",\
          "-0.01036, -0.01034, -0.01030, -0.01015, -0.00944");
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
