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
    area : 1104.9696;
    cell_leakage_power : 7955592.330;
    leakage_power () {
      when : "!A & AN";
      value : 7955592.330;
    }
    leakage_power () {
      when : "A & !AN";
      value : 7955592.330;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00817;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00817;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.47356;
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
          index_1 ("0.00816, 0.00900, 0.01035, 0.01201, 0.01383");
          values ("0.00756, 0.00795, 0.00866, 0.01032, 0.01647",\
          "0.00712, 0.00750, 0.00821, 0.00986, 0.01602",\
          "0.00659, 0.00696, 0.00767, 0.00930, 0.01545",\
          "0.00597, 0.00634, 0.00704, 0.00866, 0.01477",\
          "0.00527, 0.00563, 0.00633, 0.00794, 0.01401");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00816, 0.00900, 0.01035, 0.01201, 0.01383");
          values ("0.00856, 0.00865, 0.00904, 0.01062, 0.01884",\
          "0.00850, 0.00860, 0.00899, 0.01058, 0.01884",\
          "0.00849, 0.00858, 0.00899, 0.01056, 0.01882",\
          "0.00855, 0.00864, 0.00903, 0.01058, 0.01879",\
          "0.00866, 0.00875, 0.00913, 0.01065, 0.01877");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          index_1 ("0.00816, 0.00900, 0.01035, 0.01201, 0.01383");
          values ("-0.01127, -0.01126, -0.01122, -0.01108, -0.01030",\
          "-0.01120, -0.01118, -0.01114, -0.01100, -0.01023",\
          "-0.01112, -0.01110, -0.01106, -0.01092, -0.01015",\
          "-0.01101, -0.01100, -0.01095, -0.01081, -0.01005",\
          "-0.01090, -0.01088, -0.01084, -0.01070, -0.00994");
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00809, 0.00894, 0.01031, 0.01198, 0.01380");
          values ("0.00485, 0.00506, 0.00542, 0.00612, 0.00797",\
          "0.00451, 0.00472, 0.00507, 0.00576, 0.00760",\
          "0.00404, 0.00424, 0.00460, 0.00528, 0.00710",\
          "0.00347, 0.00368, 0.00403, 0.00469, 0.00650",\
          "0.00283, 0.00303, 0.00337, 0.00403, 0.00582");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00809, 0.00894, 0.01031, 0.01198, 0.01380");
          values ("0.01089, 0.01075, 0.01055, 0.01035, 0.01082",\
          "0.01118, 0.01104, 0.01084, 0.01062, 0.01105",\
          "0.01154, 0.01140, 0.01120, 0.01098, 0.01134",\
          "0.01191, 0.01178, 0.01157, 0.01134, 0.01165",\
          "0.01227, 0.01213, 0.01193, 0.01168, 0.01195");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          index_1 ("0.00809, 0.00894, 0.01031, 0.01198, 0.01380");
          values ("-0.01141, -0.01139, -0.01135, -0.01121, -0.01043",\
          "-0.01134, -0.01132, -0.01128, -0.01114, -0.01036",\
          "-0.01125, -0.01123, -0.01119, -0.01105, -0.01028",\
          "-0.01115, -0.01113, -0.01109, -0.01095, -0.01018",\
          "-0.01104, -0.01102, -0.01098, -0.01084, -0.01007");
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
          index_1 ("0.00809, 0.00894, 0.01031, 0.01198, 0.01380");
          values ("0.00756, 0.00795, 0.00866, 0.01031, 0.01647",\
          "0.00712, 0.00750, 0.00821, 0.00986, 0.01602",\
          "0.00659, 0.00696, 0.00767, 0.00931, 0.01545",\
          "0.00598, 0.00635, 0.00705, 0.00867, 0.01478",\
          "0.00528, 0.00564, 0.00634, 0.00795, 0.01402");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.00809, 0.00894, 0.01031, 0.01198, 0.01380");
          values ("0.00851, 0.00861, 0.00900, 0.01059, 0.01883",\
          "0.00844, 0.00855, 0.00894, 0.01055, 0.01883",\
          "0.00844, 0.00854, 0.00894, 0.01054, 0.01881",\
          "0.00850, 0.00860, 0.00899, 0.01055, 0.01878",\
          "0.00861, 0.00870, 0.00909, 0.01061, 0.01876");
        }
      }
      internal_power () {
        related_pin : "AN";
        fall_power (energy_5x5) {
          index_1 ("0.00809, 0.00894, 0.01031, 0.01198, 0.01380");
          values ("-0.01141, -0.01139, -0.01135, -0.01121, -0.01043",\
          "-0.01134, -0.01132, -0.01128, -0.01114, -0.01036",\
          "-0.01125, -0.01123, -0.01119, -0.01105, -0.01028",\
          "-0.01115, -0.01113, -0.01109, -0.01095, -0.01018",\
          "-0.01104, -0.01102, -0.01098, -0.01084, -0.01007");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.00816, 0.00900, 0.01035, 0.01201, 0.01383");
          values ("0.00481, 0.00502, 0.00538, 0.00608, 0.00794",\
          "0.00446, 0.00467, 0.00502, 0.00572, 0.00756",\
          "0.00399, 0.00419, 0.00455, 0.00523, 0.00706",\
          "0.00342, 0.00363, 0.00397, 0.00464, 0.00645",\
          "0.00277, 0.00297, 0.00331, 0.00397, 0.00576");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.00816, 0.00900, 0.01035, 0.01201, 0.01383");
          values ("0.01084, 0.01070, 0.01051, 0.01030, 0.01078",\
          "0.01113, 0.01099, 0.01079, 0.01057, 0.01101",\
          "0.01148, 0.01134, 0.01114, 0.01093, 0.01130",\
          "0.01186, 0.01172, 0.01152, 0.01129, 0.01161",\
          "0.01222, 0.01207, 0.01187, 0.01162, 0.01190");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.00816, 0.00900, 0.01035, 0.01201, 0.01383");
          values ("-0.01127, -0.01126, -0.01122, -0.01108, -0.01030",\
          "-0.01120, -0.01118, -0.01114, -0.01100, -0.01023",\
          "-0.01112, -0.01110, -0.01106, -0.01092, -0.01015",\
          "-0.01101, -0.01100, -0.01095, -0.01081, -0.01005",\
          "-0.01090, -0.01088, -0.01084, -0.01070, -0.00994");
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
