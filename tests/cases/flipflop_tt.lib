/* flipflop_tt.lib */
/* Test input with made-up but plausible figures of ad_dff_1 at tt, in the form that the characteriser writes for a flip-flop. No simulation made them. */

library (flipflop_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_operating_conditions : flipflop_tt;
  operating_conditions (flipflop_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_energy_template_5) {
    variable_1 : input_transition_time;
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template (pulse_template_2) {
    variable_1 : related_pin_transition;
  }
  cell (ad_dff_1) {
    area : 38.7072;
    cell_leakage_power : 223.162;
    leakage_power () {
      value : 231.4;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 214.7;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 248.9;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 205.3;
      when : "D&!CLK&Q";
    }
    leakage_power () {
      value : 226.1;
      when : "!D&CLK&!Q";
    }
    leakage_power () {
      value : 219.8;
      when : "!D&CLK&Q";
    }
    leakage_power () {
      value : 237.5;
      when : "D&CLK&!Q";
    }
    leakage_power () {
      value : 201.6;
      when : "D&CLK&Q";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00147;
      rise_capacitance : 0.00148;
      fall_capacitance : 0.00146;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.06, 1.5");
          index_2 ("0.06, 1.5");
          values ( \
            "0.0712, 0.0405", \
            "0.312, 0.2281" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.06, 1.5");
          index_2 ("0.06, 1.5");
          values ( \
            "0.0934, 0.0617", \
            "0.3418, 0.2564" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.06, 1.5");
          index_2 ("0.06, 1.5");
          values ( \
            "-0.0197, 0.1103", \
            "-0.2876, -0.0655" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.06, 1.5");
          index_2 ("0.06, 1.5");
          values ( \
            "-0.0356, 0.0921", \
            "-0.3102, -0.0893" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.00189, 0.00187, 0.00186, 0.00191, 0.00214");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.00236, 0.00233, 0.00231, 0.00238, 0.00262");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.00104, 0.00102, 0.00101, 0.00105, 0.00121");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.00141, 0.00139, 0.00138, 0.00142, 0.00158");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00141;
      rise_capacitance : 0.00142;
      fall_capacitance : 0.0014;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template_2) {
          index_1 ("0.06, 1.5");
          values ("0.1386, 0.4712");
        }
        fall_constraint (pulse_template_2) {
          index_1 ("0.06, 1.5");
          values ("0.1642, 0.5237");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.0056, 0.00548, 0.00541, 0.0056, 0.00662");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.00612, 0.00601, 0.00594, 0.00615, 0.00719");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.00583, 0.00571, 0.00563, 0.00582, 0.00684");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          values ("0.00597, 0.00586, 0.00579, 0.006, 0.00703");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.15;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.15");
          values ( \
            "0.21665, 0.2282, 0.259, 0.3668, 0.7903", \
            "0.22005, 0.2316, 0.2624, 0.3702, 0.7937", \
            "0.2277, 0.23925, 0.27005, 0.37785, 0.80135", \
            "0.25745, 0.269, 0.2998, 0.4076, 0.8311", \
            "0.34245, 0.354, 0.3848, 0.4926, 0.9161" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.15");
          values ( \
            "0.03548, 0.04706, 0.07794, 0.18602, 0.61062", \
            "0.03564, 0.04722, 0.0781, 0.18618, 0.61078", \
            "0.036, 0.04758, 0.07846, 0.18654, 0.61114", \
            "0.0374, 0.04898, 0.07986, 0.18794, 0.61254", \
            "0.0414, 0.05298, 0.08386, 0.19194, 0.61654" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.15");
          values ( \
            "0.21153, 0.22038, 0.24398, 0.32658, 0.65108", \
            "0.21465, 0.2235, 0.2471, 0.3297, 0.6542", \
            "0.22167, 0.23052, 0.25412, 0.33672, 0.66122", \
            "0.24897, 0.25782, 0.28142, 0.36402, 0.68852", \
            "0.32697, 0.33582, 0.35942, 0.44202, 0.76652" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.15");
          values ( \
            "0.05325, 0.0615, 0.0835, 0.1605, 0.463", \
            "0.05345, 0.0617, 0.0837, 0.1607, 0.4632", \
            "0.0539, 0.06215, 0.08415, 0.16115, 0.46365", \
            "0.05565, 0.0639, 0.0859, 0.1629, 0.4654", \
            "0.06065, 0.0689, 0.0909, 0.1679, 0.4704" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.15");
          values ( \
            "0.013255, 0.013288, 0.013376, 0.013684, 0.014894", \
            "0.013299, 0.013332, 0.01342, 0.013728, 0.014938", \
            "0.013398, 0.013431, 0.013519, 0.013827, 0.015037", \
            "0.013783, 0.013816, 0.013904, 0.014212, 0.015422", \
            "0.014883, 0.014916, 0.015004, 0.015312, 0.016522" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.012, 0.04, 0.15");
          values ( \
            "0.012756, 0.01278, 0.012844, 0.013068, 0.013948", \
            "0.012792, 0.012816, 0.01288, 0.013104, 0.013984", \
            "0.012873, 0.012897, 0.012961, 0.013185, 0.014065", \
            "0.013188, 0.013212, 0.013276, 0.0135, 0.01438", \
            "0.014088, 0.014112, 0.014176, 0.0144, 0.01528" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
