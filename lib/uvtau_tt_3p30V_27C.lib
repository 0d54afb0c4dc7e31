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
    area : 1117.6704;
    cell_leakage_power : 10054048.587;
    leakage_power () {
      when : "!A & AN";
      value : 10054048.587;
    }
    leakage_power () {
      when : "A & !AN";
      value : 10054048.587;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00731;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00731;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.50435;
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
          index_1 ("0.00581, 0.00653, 0.00784, 0.00948, 0.01124");
          values ("0.00563, 0.00592, 0.00649, 0.00794, 0.01366",\
          "0.00529, 0.00559, 0.00616, 0.00760, 0.01334",\
          "0.00481, 0.00509, 0.00568, 0.00710, 0.01283",\
          "0.00420, 0.00448, 0.00505, 0.00646, 0.01215",\
          "0.00347, 0.00376, 0.00431, 0.00571, 0.01137");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00581, 0.00653, 0.00784, 0.00948, 0.01124");
          values ("0.00656, 0.00662, 0.00688, 0.00835, 0.01617",\
          "0.00647, 0.00653, 0.00683, 0.00832, 0.01617",\
          "0.00644, 0.00649, 0.00680, 0.00829, 0.01616",\
          "0.00649, 0.00654, 0.00683, 0.00830, 0.01613",\
          "0.00657, 0.00662, 0.00691, 0.00833, 0.01610");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          index_1 ("0.00581, 0.00653, 0.00784, 0.00948, 0.01124");
          values ("-0.01869, -0.01869, -0.01866, -0.01852, -0.01756",\
          "-0.01862, -0.01861, -0.01859, -0.01844, -0.01747",\
          "-0.01851, -0.01850, -0.01847, -0.01832, -0.01735",\
          "-0.01839, -0.01838, -0.01834, -0.01819, -0.01722",\
          "-0.01825, -0.01824, -0.01820, -0.01804, -0.01708");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00576, 0.00649, 0.00781, 0.00946, 0.01122");
          values ("0.00352, 0.00368, 0.00394, 0.00446, 0.00585",\
          "0.00326, 0.00342, 0.00367, 0.00419, 0.00557",\
          "0.00281, 0.00297, 0.00323, 0.00373, 0.00510",\
          "0.00223, 0.00238, 0.00263, 0.00313, 0.00447",\
          "0.00155, 0.00170, 0.00194, 0.00243, 0.00376");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00576, 0.00649, 0.00781, 0.00946, 0.01122");
          values ("0.00840, 0.00828, 0.00812, 0.00792, 0.00818",\
          "0.00864, 0.00852, 0.00835, 0.00814, 0.00836",\
          "0.00893, 0.00881, 0.00863, 0.00841, 0.00860",\
          "0.00919, 0.00907, 0.00889, 0.00866, 0.00880",\
          "0.00941, 0.00929, 0.00911, 0.00887, 0.00900");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00576, 0.00649, 0.00781, 0.00946, 0.01122");
          values ("-0.01885, -0.01885, -0.01882, -0.01868, -0.01771",\
          "-0.01878, -0.01877, -0.01874, -0.01859, -0.01762",\
          "-0.01867, -0.01866, -0.01863, -0.01848, -0.01750",\
          "-0.01854, -0.01853, -0.01850, -0.01834, -0.01738",\
          "-0.01841, -0.01839, -0.01836, -0.01820, -0.01723");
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
          index_1 ("0.00576, 0.00649, 0.00781, 0.00946, 0.01122");
          values ("0.00562, 0.00592, 0.00648, 0.00794, 0.01366",\
          "0.00528, 0.00559, 0.00616, 0.00760, 0.01334",\
          "0.00482, 0.00510, 0.00568, 0.00711, 0.01283",\
          "0.00420, 0.00448, 0.00506, 0.00647, 0.01216",\
          "0.00348, 0.00377, 0.00432, 0.00572, 0.01138");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00576, 0.00649, 0.00781, 0.00946, 0.01122");
          values ("0.00651, 0.00657, 0.00685, 0.00833, 0.01617",\
          "0.00642, 0.00647, 0.00679, 0.00829, 0.01617",\
          "0.00640, 0.00645, 0.00676, 0.00827, 0.01616",\
          "0.00644, 0.00650, 0.00679, 0.00827, 0.01613",\
          "0.00653, 0.00657, 0.00687, 0.00831, 0.01610");
        }
      }
      internal_power () {
        related_pin : "AN";
        fall_power (energy_5x5) {
          index_1 ("0.00576, 0.00649, 0.00781, 0.00946, 0.01122");
          values ("-0.01885, -0.01885, -0.01882, -0.01868, -0.01771",\
          "-0.01878, -0.01877, -0.01874, -0.01859, -0.01762",\
          "-0.01867, -0.01866, -0.01863, -0.01848, -0.01750",\
          "-0.01854, -0.01853, -0.01850, -0.01834, -0.01738",\
          "-0.01841, -0.01839, -0.01836, -0.01820, -0.01723");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00581, 0.00653, 0.00784, 0.00948, 0.01124");
          values ("0.00349, 0.00364, 0.00390, 0.00443, 0.00582",\
          "0.00322, 0.00338, 0.00364, 0.00416, 0.00554",\
          "0.00277, 0.00293, 0.00318, 0.00369, 0.00507",\
          "0.00218, 0.00234, 0.00259, 0.00308, 0.00443",\
          "0.00150, 0.00165, 0.00189, 0.00238, 0.00371");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00581, 0.00653, 0.00784, 0.00948, 0.01124");
          values ("0.00836, 0.00824, 0.00807, 0.00788, 0.00814",\
          "0.00859, 0.00847, 0.00830, 0.00809, 0.00832",\
          "0.00888, 0.00876, 0.00858, 0.00836, 0.00856",\
          "0.00914, 0.00902, 0.00883, 0.00861, 0.00876",\
          "0.00936, 0.00924, 0.00906, 0.00882, 0.00896");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00581, 0.00653, 0.00784, 0.00948, 0.01124");
          values ("-0.01869, -0.01869, -0.01866, -0.01852, -0.01756",\
          "-0.01862, -0.01861, -0.01859, -0.01844, -0.01747",\
          "-0.01851, -0.01850, -0.01847, -0.01832, -0.01735",\
          "-0.01839, -0.01838, -0.01834, -0.01819, -0.01722",\
          "-0.01825, -0.01824, -0.01820, -0.01804, -0.01708");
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
