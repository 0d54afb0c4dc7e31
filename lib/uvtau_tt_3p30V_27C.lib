/* uvtau_tt_3p30V_27C.lib  uvtau cells at tt, 3.3 V, 27 C
   Written by python -m uvtau.characterize from ngspice runs on the klayout-pex netlists. */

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
    cell_leakage_power : 10266266.439;
    leakage_power () {
      when : "!A & AN";
      value : 10266266.439;
    }
    leakage_power () {
      when : "A & !AN";
      value : 10266266.439;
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
      capacitance : 0.00735;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.43196;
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
          values ("0.00302, 0.00323, 0.00356, 0.00419, 0.00582",\
          "0.00174, 0.00196, 0.00232, 0.00299, 0.00472",\
          "0.00477, 0.00487, 0.00503, 0.00536, 0.00643",\
          "0.00675, 0.00694, 0.00722, 0.00778, 0.00922",\
          "0.00786, 0.00805, 0.00835, 0.00894, 0.01058");
        }
        rise_transition (delay_5x5) {
          values ("0.00701, 0.00704, 0.00714, 0.00744, 0.00861",\
          "0.01025, 0.01022, 0.01020, 0.01030, 0.01109",\
          "0.01884, 0.01879, 0.01874, 0.01864, 0.01855",\
          "0.01740, 0.01748, 0.01766, 0.01819, 0.02013",\
          "0.02378, 0.02379, 0.02380, 0.02386, 0.02425");
        }
        cell_fall (delay_5x5) {
          values ("0.00756, 0.00818, 0.00922, 0.01128, 0.01723",\
          "0.00730, 0.00784, 0.00876, 0.01072, 0.01683",\
          "0.00724, 0.00765, 0.00839, 0.01006, 0.01568",\
          "0.00792, 0.00822, 0.00877, 0.00995, 0.01440",\
          "0.00914, 0.00938, 0.00981, 0.01071, 0.01385");
        }
        fall_transition (delay_5x5) {
          values ("0.00594, 0.00671, 0.00798, 0.01044, 0.01748",\
          "0.00573, 0.00646, 0.00772, 0.01025, 0.01755",\
          "0.00681, 0.00729, 0.00820, 0.01032, 0.01746",\
          "0.01055, 0.01073, 0.01109, 0.01221, 0.01777",\
          "0.01982, 0.01985, 0.01992, 0.02019, 0.02228");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ("-0.01659, -0.01651, -0.01637, -0.01610, -0.01525",\
          "-0.01692, -0.01681, -0.01663, -0.01631, -0.01544",\
          "-0.01786, -0.01775, -0.01758, -0.01727, -0.01631",\
          "-0.01944, -0.01941, -0.01936, -0.01923, -0.01845",\
          "-0.02219, -0.02218, -0.02216, -0.02212, -0.02187");
        }
        fall_power (energy_5x5) {
          values ("-0.01647, -0.01638, -0.01625, -0.01598, -0.01513",\
          "-0.01679, -0.01668, -0.01650, -0.01618, -0.01531",\
          "-0.01773, -0.01762, -0.01745, -0.01714, -0.01618",\
          "-0.01930, -0.01928, -0.01923, -0.01910, -0.01832",\
          "-0.02206, -0.02205, -0.02203, -0.02199, -0.02174");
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
          values ("0.00301, 0.00322, 0.00355, 0.00418, 0.00581",\
          "0.00172, 0.00194, 0.00230, 0.00297, 0.00470",\
          "0.00475, 0.00485, 0.00501, 0.00534, 0.00641",\
          "0.00673, 0.00691, 0.00720, 0.00775, 0.00920",\
          "0.00783, 0.00801, 0.00832, 0.00891, 0.01055");
        }
        rise_transition (delay_5x5) {
          values ("0.00697, 0.00700, 0.00711, 0.00741, 0.00859",\
          "0.01021, 0.01018, 0.01016, 0.01027, 0.01106",\
          "0.01882, 0.01877, 0.01872, 0.01862, 0.01853",\
          "0.01735, 0.01743, 0.01760, 0.01813, 0.02007",\
          "0.02377, 0.02378, 0.02379, 0.02384, 0.02424");
        }
        cell_fall (delay_5x5) {
          values ("0.00754, 0.00816, 0.00920, 0.01126, 0.01721",\
          "0.00729, 0.00782, 0.00874, 0.01069, 0.01681",\
          "0.00722, 0.00763, 0.00837, 0.01004, 0.01566",\
          "0.00789, 0.00820, 0.00874, 0.00993, 0.01438",\
          "0.00910, 0.00935, 0.00978, 0.01068, 0.01382");
        }
        fall_transition (delay_5x5) {
          values ("0.00594, 0.00671, 0.00798, 0.01045, 0.01749",\
          "0.00573, 0.00645, 0.00772, 0.01025, 0.01756",\
          "0.00680, 0.00728, 0.00819, 0.01032, 0.01747",\
          "0.01053, 0.01071, 0.01108, 0.01220, 0.01776",\
          "0.01980, 0.01983, 0.01990, 0.02018, 0.02227");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          values ("-0.01647, -0.01638, -0.01625, -0.01598, -0.01513",\
          "-0.01679, -0.01668, -0.01650, -0.01618, -0.01531",\
          "-0.01773, -0.01762, -0.01745, -0.01714, -0.01618",\
          "-0.01930, -0.01928, -0.01923, -0.01910, -0.01832",\
          "-0.02206, -0.02205, -0.02203, -0.02199, -0.02174");
        }
        fall_power (energy_5x5) {
          values ("-0.01659, -0.01651, -0.01637, -0.01610, -0.01525",\
          "-0.01692, -0.01681, -0.01663, -0.01631, -0.01544",\
          "-0.01786, -0.01775, -0.01758, -0.01727, -0.01631",\
          "-0.01944, -0.01941, -0.01936, -0.01923, -0.01845",\
          "-0.02219, -0.02218, -0.02216, -0.02212, -0.02187");
        }
      }
    }
  }
  cell (ITAIL_PD) {
    area : 215.9136;
    cell_leakage_power : 0.001;
    leakage_power () {
      when : "!PD";
      value : 0.000;
    }
    leakage_power () {
      when : "PD";
      value : 0.001;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (PD) {
      direction : input;
      capacitance : 0.01284;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (IREF) {
      direction : input;
      capacitance : 0.03798;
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
