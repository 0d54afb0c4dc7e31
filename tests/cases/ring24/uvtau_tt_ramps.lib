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
    cell_leakage_power : 10226888.034;
    leakage_power () {
      when : "!A & AN";
      value : 10226888.034;
    }
    leakage_power () {
      when : "A & !AN";
      value : 10226888.034;
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 0.00735;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.00734;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.43216;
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
          values ("0.00302, 0.00323, 0.00356, 0.00419, 0.00583",\
          "0.00173, 0.00195, 0.00231, 0.00298, 0.00471",\
          "0.00475, 0.00485, 0.00501, 0.00534, 0.00641",\
          "0.00675, 0.00693, 0.00722, 0.00778, 0.00922",\
          "0.00786, 0.00804, 0.00835, 0.00894, 0.01058");
        }
        rise_transition (delay_5x5) {
          values ("0.00701, 0.00704, 0.00714, 0.00745, 0.00862",\
          "0.01024, 0.01021, 0.01019, 0.01030, 0.01109",\
          "0.01885, 0.01880, 0.01875, 0.01865, 0.01857",\
          "0.01748, 0.01754, 0.01773, 0.01828, 0.02027",\
          "0.02377, 0.02378, 0.02379, 0.02384, 0.02424");
        }
        cell_fall (delay_5x5) {
          values ("0.00757, 0.00819, 0.00923, 0.01129, 0.01724",\
          "0.00731, 0.00785, 0.00877, 0.01072, 0.01684",\
          "0.00725, 0.00766, 0.00840, 0.01006, 0.01569",\
          "0.00791, 0.00822, 0.00877, 0.00996, 0.01441",\
          "0.00913, 0.00938, 0.00981, 0.01072, 0.01386");
        }
        fall_transition (delay_5x5) {
          values ("0.00595, 0.00672, 0.00799, 0.01045, 0.01750",\
          "0.00573, 0.00646, 0.00772, 0.01026, 0.01756",\
          "0.00681, 0.00728, 0.00819, 0.01031, 0.01747",\
          "0.01054, 0.01071, 0.01108, 0.01220, 0.01777",\
          "0.01979, 0.01982, 0.01990, 0.02017, 0.02227");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ("-0.01681, -0.01673, -0.01660, -0.01633, -0.01549",\
          "-0.01713, -0.01703, -0.01685, -0.01653, -0.01568",\
          "-0.01806, -0.01796, -0.01778, -0.01749, -0.01653",\
          "-0.01963, -0.01960, -0.01955, -0.01942, -0.01865",\
          "-0.02235, -0.02234, -0.02232, -0.02228, -0.02204");
        }
        fall_power (energy_5x5) {
          values ("-0.01669, -0.01660, -0.01647, -0.01621, -0.01537",\
          "-0.01701, -0.01690, -0.01672, -0.01641, -0.01555",\
          "-0.01793, -0.01783, -0.01766, -0.01736, -0.01641",\
          "-0.01949, -0.01947, -0.01942, -0.01929, -0.01852",\
          "-0.02222, -0.02221, -0.02219, -0.02215, -0.02190");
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
          "0.00171, 0.00193, 0.00229, 0.00296, 0.00469",\
          "0.00473, 0.00483, 0.00499, 0.00532, 0.00639",\
          "0.00672, 0.00691, 0.00720, 0.00775, 0.00920",\
          "0.00782, 0.00801, 0.00831, 0.00891, 0.01055");
        }
        rise_transition (delay_5x5) {
          values ("0.00697, 0.00700, 0.00711, 0.00741, 0.00860",\
          "0.01020, 0.01017, 0.01015, 0.01026, 0.01106",\
          "0.01883, 0.01878, 0.01873, 0.01863, 0.01854",\
          "0.01742, 0.01749, 0.01768, 0.01822, 0.02021",\
          "0.02376, 0.02376, 0.02378, 0.02383, 0.02423");
        }
        cell_fall (delay_5x5) {
          values ("0.00755, 0.00817, 0.00921, 0.01127, 0.01722",\
          "0.00729, 0.00783, 0.00875, 0.01070, 0.01682",\
          "0.00723, 0.00764, 0.00838, 0.01004, 0.01566",\
          "0.00789, 0.00820, 0.00874, 0.00993, 0.01439",\
          "0.00910, 0.00935, 0.00978, 0.01068, 0.01383");
        }
        fall_transition (delay_5x5) {
          values ("0.00594, 0.00672, 0.00799, 0.01046, 0.01750",\
          "0.00573, 0.00646, 0.00772, 0.01026, 0.01757",\
          "0.00680, 0.00728, 0.00819, 0.01031, 0.01747",\
          "0.01052, 0.01070, 0.01107, 0.01219, 0.01777",\
          "0.01978, 0.01981, 0.01988, 0.02016, 0.02226");
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_5x5) {
          values ("-0.01669, -0.01660, -0.01647, -0.01621, -0.01537",\
          "-0.01701, -0.01690, -0.01672, -0.01641, -0.01555",\
          "-0.01793, -0.01783, -0.01766, -0.01736, -0.01641",\
          "-0.01949, -0.01947, -0.01942, -0.01929, -0.01852",\
          "-0.02222, -0.02221, -0.02219, -0.02215, -0.02190");
        }
        fall_power (energy_5x5) {
          values ("-0.01681, -0.01673, -0.01660, -0.01633, -0.01549",\
          "-0.01713, -0.01703, -0.01685, -0.01653, -0.01568",\
          "-0.01806, -0.01796, -0.01778, -0.01749, -0.01653",\
          "-0.01963, -0.01960, -0.01955, -0.01942, -0.01865",\
          "-0.02235, -0.02234, -0.02232, -0.02228, -0.02204");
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
