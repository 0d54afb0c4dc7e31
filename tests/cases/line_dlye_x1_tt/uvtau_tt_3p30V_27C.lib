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
    cell_leakage_power : 10038844.167;
    leakage_power () {
      when : "!A & AN";
      value : 10038844.167;
    }
    leakage_power () {
      when : "A & !AN";
      value : 10038844.167;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00730;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00730;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.50618;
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
          index_1 ("0.00507, 0.00601, 0.00759, 0.00940, 0.01124");
          values ("0.00504, 0.00538, 0.00605, 0.00770, 0.01392",\
          "0.00473, 0.00506, 0.00573, 0.00736, 0.01358",\
          "0.00421, 0.00455, 0.00520, 0.00681, 0.01302",\
          "0.00354, 0.00386, 0.00451, 0.00610, 0.01226",\
          "0.00278, 0.00311, 0.00374, 0.00530, 0.01142");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00507, 0.00601, 0.00759, 0.00940, 0.01124");
          values ("0.00582, 0.00588, 0.00626, 0.00803, 0.01623",\
          "0.00572, 0.00581, 0.00619, 0.00800, 0.01622",\
          "0.00575, 0.00580, 0.00620, 0.00798, 0.01621",\
          "0.00582, 0.00591, 0.00627, 0.00800, 0.01618",\
          "0.00597, 0.00601, 0.00637, 0.00804, 0.01615");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          index_1 ("0.00507, 0.00601, 0.00759, 0.00940, 0.01124");
          values ("-0.01739, -0.01738, -0.01736, -0.01718, -0.01621",\
          "-0.01731, -0.01730, -0.01727, -0.01709, -0.01613",\
          "-0.01719, -0.01718, -0.01715, -0.01697, -0.01600",\
          "-0.01706, -0.01705, -0.01701, -0.01683, -0.01586",\
          "-0.01693, -0.01691, -0.01687, -0.01669, -0.01572");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00502, 0.00598, 0.00756, 0.00939, 0.01123");
          values ("0.00311, 0.00332, 0.00367, 0.00436, 0.00614",\
          "0.00283, 0.00303, 0.00338, 0.00406, 0.00583",\
          "0.00231, 0.00251, 0.00285, 0.00352, 0.00528",\
          "0.00166, 0.00185, 0.00218, 0.00283, 0.00457",\
          "0.00094, 0.00113, 0.00145, 0.00208, 0.00379");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00502, 0.00598, 0.00756, 0.00939, 0.01123");
          values ("0.00755, 0.00743, 0.00728, 0.00728, 0.00825",\
          "0.00786, 0.00774, 0.00758, 0.00755, 0.00845",\
          "0.00823, 0.00811, 0.00794, 0.00787, 0.00873",\
          "0.00854, 0.00840, 0.00825, 0.00819, 0.00897",\
          "0.00884, 0.00872, 0.00855, 0.00848, 0.00922");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00502, 0.00598, 0.00756, 0.00939, 0.01123");
          values ("-0.01751, -0.01750, -0.01748, -0.01730, -0.01633",\
          "-0.01743, -0.01742, -0.01739, -0.01721, -0.01624",\
          "-0.01732, -0.01731, -0.01727, -0.01709, -0.01612",\
          "-0.01718, -0.01717, -0.01713, -0.01694, -0.01597",\
          "-0.01705, -0.01703, -0.01699, -0.01681, -0.01584");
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
          index_1 ("0.00502, 0.00598, 0.00756, 0.00939, 0.01123");
          values ("0.00502, 0.00538, 0.00605, 0.00769, 0.01391",\
          "0.00472, 0.00506, 0.00573, 0.00736, 0.01358",\
          "0.00421, 0.00455, 0.00520, 0.00681, 0.01302",\
          "0.00354, 0.00387, 0.00452, 0.00611, 0.01227",\
          "0.00278, 0.00312, 0.00375, 0.00531, 0.01144");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00502, 0.00598, 0.00756, 0.00939, 0.01123");
          values ("0.00577, 0.00583, 0.00622, 0.00802, 0.01623",\
          "0.00567, 0.00576, 0.00614, 0.00798, 0.01622",\
          "0.00571, 0.00576, 0.00616, 0.00796, 0.01621",\
          "0.00578, 0.00587, 0.00622, 0.00798, 0.01618",\
          "0.00593, 0.00597, 0.00634, 0.00802, 0.01615");
        }
      }
      internal_power () {
        related_pin : "AN";
        fall_power (energy_5x5) {
          index_1 ("0.00502, 0.00598, 0.00756, 0.00939, 0.01123");
          values ("-0.01751, -0.01750, -0.01748, -0.01730, -0.01633",\
          "-0.01743, -0.01742, -0.01739, -0.01721, -0.01624",\
          "-0.01732, -0.01731, -0.01727, -0.01709, -0.01612",\
          "-0.01718, -0.01717, -0.01713, -0.01694, -0.01597",\
          "-0.01705, -0.01703, -0.01699, -0.01681, -0.01584");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00507, 0.00601, 0.00759, 0.00940, 0.01124");
          values ("0.00308, 0.00329, 0.00364, 0.00433, 0.00611",\
          "0.00279, 0.00299, 0.00335, 0.00403, 0.00580",\
          "0.00227, 0.00247, 0.00281, 0.00348, 0.00524",\
          "0.00161, 0.00180, 0.00214, 0.00279, 0.00452",\
          "0.00088, 0.00108, 0.00140, 0.00203, 0.00375");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00507, 0.00601, 0.00759, 0.00940, 0.01124");
          values ("0.00750, 0.00739, 0.00724, 0.00723, 0.00821",\
          "0.00782, 0.00769, 0.00753, 0.00750, 0.00842",\
          "0.00818, 0.00806, 0.00789, 0.00782, 0.00869",\
          "0.00849, 0.00835, 0.00820, 0.00814, 0.00892",\
          "0.00879, 0.00867, 0.00850, 0.00843, 0.00918");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00507, 0.00601, 0.00759, 0.00940, 0.01124");
          values ("-0.01739, -0.01738, -0.01736, -0.01718, -0.01621",\
          "-0.01731, -0.01730, -0.01727, -0.01709, -0.01613",\
          "-0.01719, -0.01718, -0.01715, -0.01697, -0.01600",\
          "-0.01706, -0.01705, -0.01701, -0.01683, -0.01586",\
          "-0.01693, -0.01691, -0.01687, -0.01669, -0.01572");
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
