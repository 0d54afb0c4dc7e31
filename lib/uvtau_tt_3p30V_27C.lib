/* uvtau_tt_3p30V_27C.lib  uvtau cells at tt, 3.3 V, 27 C
   Written by python -m uvtau.characterize from ngspice runs on the klayout-pex netlists.
   ECL inputs are driven by a DLYE_X1 stage, and each table's index_1 is the
   input slew measured at the pin for that edge. */

library (uvtau_tt_3p30V_27C) {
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
  nom_voltage : 3.3;
  nom_temperature : 27;
  operating_conditions (tt) {
    process : 1;
    voltage : 3.3;
    temperature : 27;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 3.3);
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
    cell_leakage_power : 10222196.721;
    leakage_power () {
      when : "!A & AN";
      value : 10222196.721;
    }
    leakage_power () {
      when : "A & !AN";
      value : 10222196.721;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00733;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00733;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.43308;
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
          index_1 ("0.00750, 0.00777, 0.00845, 0.01027, 0.01369");
          values ("0.00687, 0.00707, 0.00739, 0.00800, 0.00961",\
          "0.00718, 0.00737, 0.00769, 0.00829, 0.00989",\
          "0.00800, 0.00817, 0.00847, 0.00904, 0.01061",\
          "0.01048, 0.01063, 0.01087, 0.01133, 0.01273",\
          "0.01441, 0.01457, 0.01484, 0.01533, 0.01666");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00750, 0.00777, 0.00845, 0.01027, 0.01369");
          values ("0.00730, 0.00737, 0.00748, 0.00781, 0.00903",\
          "0.00835, 0.00837, 0.00845, 0.00868, 0.00971",\
          "0.01004, 0.01003, 0.01003, 0.01014, 0.01085",\
          "0.01330, 0.01328, 0.01323, 0.01316, 0.01331",\
          "0.01680, 0.01674, 0.01660, 0.01636, 0.01606");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.00736, 0.01128, 0.01608, 0.02664, 0.04546");
          values ("0.00531, 0.00584, 0.00676, 0.00870, 0.01482",\
          "0.00321, 0.00372, 0.00461, 0.00649, 0.01244",\
          "0.00058, 0.00105, 0.00189, 0.00370, 0.00951",\
          "-0.00509, -0.00466, -0.00391, -0.00224, 0.00336",\
          "-0.01501, -0.01464, -0.01398, -0.01249, -0.00729");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00736, 0.01128, 0.01608, 0.02664, 0.04546");
          values ("0.00591, 0.00658, 0.00776, 0.01027, 0.01779",\
          "0.00598, 0.00660, 0.00772, 0.01010, 0.01755",\
          "0.00616, 0.00673, 0.00779, 0.01008, 0.01731",\
          "0.00679, 0.00724, 0.00812, 0.01021, 0.01717",\
          "0.00862, 0.00889, 0.00942, 0.01092, 0.01721");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00750, 0.00777, 0.00845, 0.01027, 0.01369");
          values ("-0.01821, -0.01812, -0.01795, -0.01762, -0.01668",\
          "-0.01789, -0.01780, -0.01763, -0.01730, -0.01635",\
          "-0.01751, -0.01742, -0.01727, -0.01694, -0.01598",\
          "-0.01672, -0.01666, -0.01653, -0.01624, -0.01528",\
          "-0.01539, -0.01536, -0.01529, -0.01510, -0.01429");
        }
        fall_power (energy_5x5) {
          index_1 ("0.00736, 0.01128, 0.01608, 0.02664, 0.04546");
          values ("-0.01808, -0.01798, -0.01782, -0.01749, -0.01655",\
          "-0.01775, -0.01766, -0.01750, -0.01716, -0.01621",\
          "-0.01737, -0.01728, -0.01713, -0.01680, -0.01584",\
          "-0.01658, -0.01652, -0.01640, -0.01610, -0.01515",\
          "-0.01525, -0.01522, -0.01515, -0.01496, -0.01415");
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
          index_1 ("0.00746, 0.00773, 0.00841, 0.01024, 0.01366");
          values ("0.00688, 0.00708, 0.00740, 0.00801, 0.00962",\
          "0.00718, 0.00738, 0.00769, 0.00829, 0.00989",\
          "0.00799, 0.00817, 0.00846, 0.00903, 0.01060",\
          "0.01046, 0.01060, 0.01084, 0.01132, 0.01272",\
          "0.01438, 0.01455, 0.01481, 0.01531, 0.01664");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00746, 0.00773, 0.00841, 0.01024, 0.01366");
          values ("0.00726, 0.00733, 0.00745, 0.00778, 0.00900",\
          "0.00832, 0.00832, 0.00841, 0.00864, 0.00968",\
          "0.00999, 0.00998, 0.00999, 0.01010, 0.01081",\
          "0.01325, 0.01323, 0.01318, 0.01311, 0.01327",\
          "0.01679, 0.01672, 0.01659, 0.01634, 0.01604");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.00736, 0.01129, 0.01609, 0.02665, 0.04547");
          values ("0.00532, 0.00585, 0.00677, 0.00871, 0.01484",\
          "0.00323, 0.00373, 0.00462, 0.00650, 0.01245",\
          "0.00059, 0.00106, 0.00190, 0.00372, 0.00953",\
          "-0.00507, -0.00465, -0.00390, -0.00223, 0.00337",\
          "-0.01500, -0.01463, -0.01396, -0.01248, -0.00728");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00736, 0.01129, 0.01609, 0.02665, 0.04547");
          values ("0.00590, 0.00657, 0.00776, 0.01027, 0.01780",\
          "0.00597, 0.00660, 0.00771, 0.01010, 0.01755",\
          "0.00615, 0.00672, 0.00779, 0.01008, 0.01732",\
          "0.00678, 0.00723, 0.00811, 0.01020, 0.01718",\
          "0.00860, 0.00886, 0.00940, 0.01091, 0.01721");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00746, 0.00773, 0.00841, 0.01024, 0.01366");
          values ("-0.01808, -0.01798, -0.01782, -0.01749, -0.01655",\
          "-0.01775, -0.01766, -0.01750, -0.01716, -0.01621",\
          "-0.01737, -0.01728, -0.01713, -0.01680, -0.01584",\
          "-0.01658, -0.01652, -0.01640, -0.01610, -0.01515",\
          "-0.01525, -0.01522, -0.01515, -0.01496, -0.01415");
        }
        fall_power (energy_5x5) {
          index_1 ("0.00736, 0.01129, 0.01609, 0.02665, 0.04547");
          values ("-0.01821, -0.01812, -0.01795, -0.01762, -0.01668",\
          "-0.01789, -0.01780, -0.01763, -0.01730, -0.01635",\
          "-0.01751, -0.01742, -0.01727, -0.01694, -0.01598",\
          "-0.01672, -0.01666, -0.01653, -0.01624, -0.01528",\
          "-0.01539, -0.01536, -0.01529, -0.01510, -0.01429");
        }
      }
    }
  }
  cell (ITAIL_PD) {
    area : 546.1344;
    cell_leakage_power : 0.006;
    leakage_power () {
      when : "!PD";
      value : 0.000;
    }
    leakage_power () {
      when : "PD";
      value : 0.012;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (PD) {
      direction : input;
      capacitance : 0.03095;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (IREF) {
      direction : input;
      capacitance : 0.03592;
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
