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
      max_capacitance : 0.0200;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          index_1 ("0.00507, 0.00561, 0.00648, 0.00759, 0.00879");
          values ("0.00504, 0.00538, 0.00605, 0.00770, 0.01392",\
          "0.00486, 0.00519, 0.00587, 0.00750, 0.01373",\
          "0.00458, 0.00492, 0.00558, 0.00720, 0.01342",\
          "0.00421, 0.00455, 0.00520, 0.00681, 0.01302",\
          "0.00377, 0.00412, 0.00475, 0.00635, 0.01253");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00507, 0.00561, 0.00648, 0.00759, 0.00879");
          values ("0.00582, 0.00588, 0.00626, 0.00803, 0.01623",\
          "0.00575, 0.00583, 0.00621, 0.00802, 0.01623",\
          "0.00572, 0.00579, 0.00617, 0.00799, 0.01622",\
          "0.00575, 0.00580, 0.00620, 0.00798, 0.01621",\
          "0.00581, 0.00587, 0.00625, 0.00799, 0.01619");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          index_1 ("0.00507, 0.00561, 0.00648, 0.00759, 0.00879");
          values ("-0.01739, -0.01738, -0.01736, -0.01718, -0.01621",\
          "-0.01734, -0.01733, -0.01730, -0.01712, -0.01616",\
          "-0.01727, -0.01726, -0.01723, -0.01705, -0.01608",\
          "-0.01719, -0.01718, -0.01715, -0.01697, -0.01600",\
          "-0.01711, -0.01709, -0.01705, -0.01687, -0.01590");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00502, 0.00557, 0.00645, 0.00756, 0.00877");
          values ("0.00311, 0.00332, 0.00367, 0.00436, 0.00614",\
          "0.00295, 0.00316, 0.00351, 0.00420, 0.00596",\
          "0.00268, 0.00289, 0.00324, 0.00391, 0.00568",\
          "0.00231, 0.00251, 0.00285, 0.00352, 0.00528",\
          "0.00189, 0.00209, 0.00242, 0.00308, 0.00482");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00502, 0.00557, 0.00645, 0.00756, 0.00877");
          values ("0.00755, 0.00743, 0.00728, 0.00728, 0.00825",\
          "0.00775, 0.00763, 0.00747, 0.00744, 0.00835",\
          "0.00799, 0.00787, 0.00771, 0.00766, 0.00854",\
          "0.00823, 0.00811, 0.00794, 0.00787, 0.00873",\
          "0.00845, 0.00833, 0.00817, 0.00808, 0.00891");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00502, 0.00557, 0.00645, 0.00756, 0.00877");
          values ("-0.01751, -0.01750, -0.01748, -0.01730, -0.01633",\
          "-0.01746, -0.01745, -0.01743, -0.01724, -0.01628",\
          "-0.01739, -0.01738, -0.01735, -0.01717, -0.01620",\
          "-0.01732, -0.01731, -0.01727, -0.01709, -0.01612",\
          "-0.01723, -0.01721, -0.01717, -0.01699, -0.01602");
        }
      }
    }
    pin (YN) {
      direction : output;
      function : "AN & !A";
      max_capacitance : 0.0200;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          index_1 ("0.00502, 0.00557, 0.00645, 0.00756, 0.00877");
          values ("0.00502, 0.00538, 0.00605, 0.00769, 0.01391",\
          "0.00485, 0.00519, 0.00586, 0.00750, 0.01372",\
          "0.00458, 0.00492, 0.00559, 0.00721, 0.01343",\
          "0.00421, 0.00455, 0.00520, 0.00681, 0.01302",\
          "0.00377, 0.00412, 0.00476, 0.00636, 0.01254");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00502, 0.00557, 0.00645, 0.00756, 0.00877");
          values ("0.00577, 0.00583, 0.00622, 0.00802, 0.01623",\
          "0.00570, 0.00578, 0.00616, 0.00800, 0.01623",\
          "0.00566, 0.00574, 0.00614, 0.00797, 0.01622",\
          "0.00571, 0.00576, 0.00616, 0.00796, 0.01621",\
          "0.00576, 0.00583, 0.00621, 0.00796, 0.01619");
        }
      }
      internal_power () {
        related_pin : "AN";
        fall_power (energy_5x5) {
          index_1 ("0.00502, 0.00557, 0.00645, 0.00756, 0.00877");
          values ("-0.01751, -0.01750, -0.01748, -0.01730, -0.01633",\
          "-0.01746, -0.01745, -0.01743, -0.01724, -0.01628",\
          "-0.01739, -0.01738, -0.01735, -0.01717, -0.01620",\
          "-0.01732, -0.01731, -0.01727, -0.01709, -0.01612",\
          "-0.01723, -0.01721, -0.01717, -0.01699, -0.01602");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00507, 0.00561, 0.00648, 0.00759, 0.00879");
          values ("0.00308, 0.00329, 0.00364, 0.00433, 0.00611",\
          "0.00292, 0.00312, 0.00348, 0.00416, 0.00593",\
          "0.00264, 0.00285, 0.00320, 0.00387, 0.00564",\
          "0.00227, 0.00247, 0.00281, 0.00348, 0.00524",\
          "0.00185, 0.00204, 0.00238, 0.00303, 0.00478");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00507, 0.00561, 0.00648, 0.00759, 0.00879");
          values ("0.00750, 0.00739, 0.00724, 0.00723, 0.00821",\
          "0.00770, 0.00758, 0.00742, 0.00740, 0.00832",\
          "0.00795, 0.00782, 0.00766, 0.00761, 0.00850",\
          "0.00818, 0.00806, 0.00789, 0.00782, 0.00869",\
          "0.00840, 0.00827, 0.00812, 0.00803, 0.00887");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00507, 0.00561, 0.00648, 0.00759, 0.00879");
          values ("-0.01739, -0.01738, -0.01736, -0.01718, -0.01621",\
          "-0.01734, -0.01733, -0.01730, -0.01712, -0.01616",\
          "-0.01727, -0.01726, -0.01723, -0.01705, -0.01608",\
          "-0.01719, -0.01718, -0.01715, -0.01697, -0.01600",\
          "-0.01711, -0.01709, -0.01705, -0.01687, -0.01590");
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
