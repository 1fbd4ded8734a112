/* Test Liberty for the specify generator: a flip-flop whose delay tables have the chosen point at the centre and whose checks have it first */
library (model_seq_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 2.5074");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
  }
  cell (rdffr_x1) {
    area : 101.6064;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B&RETN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0038;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.15240, 0.26920, 0.57030");
        }
        fall_constraint (width_3) {
          values ("0.06910, 0.19490, 0.39710");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0029;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.00310, -0.08680, -0.27030", "0.11630, 0.02910, -0.15650", "0.49000, 0.40000, 0.15000");
        }
        fall_constraint (constraint_3x3) {
          values ("0.01250, -0.02000, -0.12000", "0.12100, 0.05000, -0.10000", "0.50000, 0.41000, 0.16000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.00420, 0.08780, 0.27130", "-0.11530, -0.02810, 0.15750", "-0.48900, -0.39900, -0.14900");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.01150, 0.02100, 0.12100", "-0.12000, -0.04900, 0.10100", "-0.49900, -0.40900, -0.15900");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0031;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.02150, -0.11500, -0.31300", "0.05140, -0.04190, -0.24040", "0.29000, 0.17000, -0.12000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.02250, 0.11580, 0.31430", "-0.04990, 0.04340, 0.24130", "-0.28900, -0.16900, 0.12100");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.18440, 0.29340, 0.75720");
        }
      }
    }
    pin (RETN) {
      direction : input;
      capacitance : 0.0051;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.30000, 0.31000, 0.32000", "0.30100, 0.31100, 0.32100", "0.30500, 0.31500, 0.32500");
        }
        cell_fall (delay_3x3) {
          values ("0.28000, 0.28800, 0.29600", "0.28100, 0.28900, 0.29700", "0.28500, 0.29300, 0.30100");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.33000, 0.34000, 0.35000", "0.33100, 0.34100, 0.35100", "0.33500, 0.34500, 0.35500");
        }
      }
      timing () {
        related_pin : "RETN";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.36000, 0.37000, 0.38000", "0.36100, 0.37100, 0.38100", "0.36500, 0.37500, 0.38500");
        }
      }
    }
  }
}
