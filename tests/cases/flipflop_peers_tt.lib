/* flipflop_peers_tt.lib */
/* Test input with made-up but plausible figures of the kit cell sg13g2_dfrbpq_1 at tt, RESET_B held at 1, in the form that the characteriser writes for a kit cell at the stated point. No simulation made them. */

library (flipflop_peers_tt) {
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
  default_operating_conditions : flipflop_peers_tt;
  operating_conditions (flipflop_peers_tt) {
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
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 503.625;
    leakage_power () {
      value : 512.6;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 489.3;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 547.8;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 478.1;
      when : "D&!CLK&Q";
    }
    leakage_power () {
      value : 503.9;
      when : "!D&CLK&!Q";
    }
    leakage_power () {
      value : 495.2;
      when : "!D&CLK&Q";
    }
    leakage_power () {
      value : 531.7;
      when : "D&CLK&!Q";
    }
    leakage_power () {
      value : 470.4;
      when : "D&CLK&Q";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00193;
      rise_capacitance : 0.00194;
      fall_capacitance : 0.00192;
      max_transition : 0.06;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.06");
          index_2 ("0.06");
          values ( \
            "0.0803" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.06");
          index_2 ("0.06");
          values ( \
            "0.0587" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.06");
          index_2 ("0.06");
          values ( \
            "-0.0412" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.06");
          index_2 ("0.06");
          values ( \
            "-0.0268" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("0.00198");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("0.00377");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("-0.00061");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("0.00064");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00204;
      rise_capacitance : 0.00205;
      fall_capacitance : 0.00203;
      max_transition : 0.06;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template_2) {
          index_1 ("0.06");
          values ("0.0941");
        }
        fall_constraint (pulse_template_2) {
          index_1 ("0.06");
          values ("0.1213");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("0.00905");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("0.01062");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("0.00941");
        }
        fall_power (passive_energy_template_5) {
          index_1 ("0.06");
          values ("0.01033");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.012;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.06");
          index_2 ("0.012");
          values ( \
            "0.2195" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.06");
          index_2 ("0.012");
          values ( \
            "0.0612" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.06");
          index_2 ("0.012");
          values ( \
            "0.1952" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.06");
          index_2 ("0.012");
          values ( \
            "0.0498" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_5x5) {
          index_1 ("0.06");
          index_2 ("0.012");
          values ( \
            "0.01983" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.06");
          index_2 ("0.012");
          values ( \
            "0.02114" \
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
