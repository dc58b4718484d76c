library (flop_pair) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (DFF_X1) {
    area : 36.288;
    cell_leakage_power : 40;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 30;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 50;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.2, 0.3", "0.25, 0.35");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.22, 0.33", "0.27, 0.38");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.08, 0.5");
        }
        fall_constraint (width_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.09, 0.5");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.004, 0.005");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.006, 0.007");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.05, 0.04", "0.2, 0.19");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.07, 0.06", "0.3, 0.29");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.02, 0.1", "-0.2, -0.1");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.03, 0.1", "-0.3, -0.1");
        }
      }
    }
  }
  cell (nokit_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 500;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 440;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 590;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 470;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.15, 0.25");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.12, 0.23", "0.17, 0.28");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.1, 0.2", "0.15, 0.25");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.0926, 0.85");
        }
        fall_constraint (width_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.131, 0.85");
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.011, 0.0107");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.021, 0.0208");
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.5, 0.5");
        }
      }
      internal_power () {
        when : "(D * !RESET_B * !Q)";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.7, 0.7");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.7, 0.7");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.012, 0.0115");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.022, 0.0219");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.9, 0.9");
        }
        fall_power (passive_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.9, 0.9");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.01, 0.1", "-0.2, -0.1");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.015, 0.1", "-0.3, -0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.04, 0.03", "0.2, 0.19");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.08, 0.07", "0.3, 0.29");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0051;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
