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
    area : 1104.9696;
    cell_leakage_power : 10052143.200;
    leakage_power () {
      when : "!A & AN";
      value : 10052143.200;
    }
    leakage_power () {
      when : "A & !AN";
      value : 10052143.200;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00736;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00736;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.50495;
    }
    pin (VBP) {
      direction : input;
      capacitance : 0.00404;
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
          index_1 ("0.00600, 0.00674, 0.00810, 0.00982, 0.01164");
          values ("0.00575, 0.00605, 0.00663, 0.00813, 0.01407",\
          "0.00540, 0.00569, 0.00627, 0.00777, 0.01372",\
          "0.00487, 0.00518, 0.00576, 0.00723, 0.01318",\
          "0.00423, 0.00452, 0.00510, 0.00656, 0.01247",\
          "0.00347, 0.00375, 0.00432, 0.00576, 0.01165");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00600, 0.00674, 0.00810, 0.00982, 0.01164");
          values ("0.00669, 0.00674, 0.00702, 0.00858, 0.01672",\
          "0.00659, 0.00665, 0.00695, 0.00854, 0.01672",\
          "0.00654, 0.00660, 0.00693, 0.00850, 0.01670",\
          "0.00659, 0.00664, 0.00696, 0.00851, 0.01668",\
          "0.00668, 0.00673, 0.00704, 0.00855, 0.01665");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          index_1 ("0.00600, 0.00674, 0.00810, 0.00982, 0.01164");
          values ("-0.01844, -0.01844, -0.01841, -0.01825, -0.01721",\
          "-0.01836, -0.01836, -0.01833, -0.01816, -0.01713",\
          "-0.01825, -0.01824, -0.01821, -0.01804, -0.01700",\
          "-0.01812, -0.01810, -0.01807, -0.01789, -0.01686",\
          "-0.01797, -0.01796, -0.01792, -0.01775, -0.01671");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00594, 0.00670, 0.00807, 0.00980, 0.01163");
          values ("0.00355, 0.00370, 0.00396, 0.00449, 0.00588",\
          "0.00327, 0.00342, 0.00368, 0.00420, 0.00559",\
          "0.00279, 0.00295, 0.00320, 0.00371, 0.00508",\
          "0.00217, 0.00232, 0.00257, 0.00306, 0.00443",\
          "0.00145, 0.00161, 0.00185, 0.00234, 0.00367");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00594, 0.00670, 0.00807, 0.00980, 0.01163");
          values ("0.00860, 0.00848, 0.00831, 0.00810, 0.00834",\
          "0.00884, 0.00872, 0.00854, 0.00832, 0.00853",\
          "0.00915, 0.00902, 0.00884, 0.00859, 0.00875",\
          "0.00939, 0.00927, 0.00909, 0.00885, 0.00898",\
          "0.00961, 0.00949, 0.00932, 0.00908, 0.00917");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00594, 0.00670, 0.00807, 0.00980, 0.01163");
          values ("-0.01860, -0.01859, -0.01857, -0.01840, -0.01736",\
          "-0.01852, -0.01851, -0.01848, -0.01832, -0.01728",\
          "-0.01841, -0.01840, -0.01836, -0.01819, -0.01715",\
          "-0.01827, -0.01826, -0.01822, -0.01805, -0.01700",\
          "-0.01812, -0.01811, -0.01807, -0.01790, -0.01686");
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
          index_1 ("0.00594, 0.00670, 0.00807, 0.00980, 0.01163");
          values ("0.00574, 0.00604, 0.00662, 0.00812, 0.01406",\
          "0.00539, 0.00569, 0.00627, 0.00777, 0.01373",\
          "0.00488, 0.00518, 0.00576, 0.00724, 0.01318",\
          "0.00424, 0.00452, 0.00510, 0.00656, 0.01248",\
          "0.00348, 0.00376, 0.00433, 0.00578, 0.01167");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00594, 0.00670, 0.00807, 0.00980, 0.01163");
          values ("0.00663, 0.00669, 0.00698, 0.00855, 0.01672",\
          "0.00653, 0.00660, 0.00691, 0.00851, 0.01672",\
          "0.00650, 0.00655, 0.00689, 0.00848, 0.01670",\
          "0.00655, 0.00661, 0.00692, 0.00849, 0.01668",\
          "0.00664, 0.00669, 0.00700, 0.00853, 0.01665");
        }
      }
      internal_power () {
        related_pin : "AN";
        fall_power (energy_5x5) {
          index_1 ("0.00594, 0.00670, 0.00807, 0.00980, 0.01163");
          values ("-0.01860, -0.01859, -0.01857, -0.01840, -0.01736",\
          "-0.01852, -0.01851, -0.01848, -0.01832, -0.01728",\
          "-0.01841, -0.01840, -0.01836, -0.01819, -0.01715",\
          "-0.01827, -0.01826, -0.01822, -0.01805, -0.01700",\
          "-0.01812, -0.01811, -0.01807, -0.01790, -0.01686");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00600, 0.00674, 0.00810, 0.00982, 0.01164");
          values ("0.00351, 0.00367, 0.00393, 0.00446, 0.00585",\
          "0.00323, 0.00338, 0.00364, 0.00416, 0.00555",\
          "0.00275, 0.00290, 0.00316, 0.00367, 0.00504",\
          "0.00213, 0.00228, 0.00253, 0.00303, 0.00438",\
          "0.00140, 0.00155, 0.00180, 0.00229, 0.00363");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00600, 0.00674, 0.00810, 0.00982, 0.01164");
          values ("0.00855, 0.00843, 0.00826, 0.00806, 0.00829",\
          "0.00879, 0.00867, 0.00850, 0.00827, 0.00848",\
          "0.00910, 0.00897, 0.00879, 0.00855, 0.00871",\
          "0.00935, 0.00923, 0.00904, 0.00881, 0.00891",\
          "0.00956, 0.00944, 0.00926, 0.00903, 0.00913");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00600, 0.00674, 0.00810, 0.00982, 0.01164");
          values ("-0.01844, -0.01844, -0.01841, -0.01825, -0.01721",\
          "-0.01836, -0.01836, -0.01833, -0.01816, -0.01713",\
          "-0.01825, -0.01824, -0.01821, -0.01804, -0.01700",\
          "-0.01812, -0.01810, -0.01807, -0.01789, -0.01686",\
          "-0.01797, -0.01796, -0.01792, -0.01775, -0.01671");
        }
      }
    }
  }
  cell (ITAIL_PD) {
    area : 546.1344;
    cell_leakage_power : 0.714;
    leakage_power () {
      when : "!PD";
      value : 0.708;
    }
    leakage_power () {
      when : "PD";
      value : 0.720;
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
