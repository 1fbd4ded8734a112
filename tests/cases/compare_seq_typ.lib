/* Test Liberty for the flip-flop comparison, written by tests/cases/compare_seq_typ.py. Every table is linear in its slews and load, so any point can be worked by hand. */
library (compare_seq_typ) {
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
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294");
  }
  cell (rdffr_x1) {
    area : 101.6064;
    cell_leakage_power : 790.0;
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
          values ( \
            "0.153720, 0.169320, 0.215880" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.071860, 0.079660, 0.102940" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDDV;
        when : "RESET_B&D&Q";
        rise_power (passive_3) {
          values ( \
            "0.007886, 0.008666, 0.010994" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.013986, 0.014766, 0.017094" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDDV;
        when : "RESET_B&!D&!Q";
        rise_power (passive_3) {
          values ( \
            "0.008686, 0.009466, 0.011794" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.014186, 0.014966, 0.017294" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDDV;
        when : "RESET_B&D&!Q";
        rise_power (passive_3) {
          values ( \
            "0.000000, 0.000000, 0.000000" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.017686, 0.018466, 0.020794" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDDV;
        when : "RESET_B&!D&Q";
        rise_power (passive_3) {
          values ( \
            "0.000000, 0.000000, 0.000000" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.022986, 0.023766, 0.026094" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDDV;
        when : "!RESET_B";
        rise_power (passive_3) {
          values ( \
            "0.010786, 0.011566, 0.013894" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.011386, 0.012166, 0.014494" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.006860, -0.008740, -0.055300", \
            "0.030260, 0.014660, -0.031900", \
            "0.100100, 0.084500, 0.037940" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.023720, 0.015920, -0.007360", \
            "0.047120, 0.039320, 0.016040", \
            "0.116960, 0.109160, 0.085880" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.005860, 0.009740, 0.056300", \
            "-0.029260, -0.013660, 0.032900", \
            "-0.099100, -0.083500, -0.036940" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.023720, -0.015920, 0.007360", \
            "-0.047120, -0.039320, -0.016040", \
            "-0.116960, -0.109160, -0.085880" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.013140, -0.036540, -0.106380", \
            "0.018060, -0.005340, -0.075180", \
            "0.111180, 0.087780, 0.017940" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.014140, 0.037540, 0.107380", \
            "-0.017060, 0.006340, 0.076180", \
            "-0.110180, -0.086780, -0.016940" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.185580, 0.208980, 0.278820" \
          );
        }
      }
    }
    pin (RETN) {
      direction : input;
      retention_pin (save_restore, 1);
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
          values ( \
            "0.304860, 0.372060, 0.496260", \
            "0.312660, 0.379860, 0.504060", \
            "0.335940, 0.403140, 0.527340" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.024372, 0.069172, 0.151972", \
            "0.025932, 0.070732, 0.153532", \
            "0.030588, 0.075388, 0.158188" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.283860, 0.328660, 0.411460", \
            "0.291660, 0.336460, 0.419260", \
            "0.314940, 0.359740, 0.442540" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.024972, 0.060812, 0.127052", \
            "0.026532, 0.062372, 0.128612", \
            "0.031188, 0.067028, 0.133268" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "0.325720, 0.370520, 0.453320", \
            "0.341320, 0.386120, 0.468920", \
            "0.387880, 0.432680, 0.515480" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.018430, 0.052030, 0.114130", \
            "0.022330, 0.055930, 0.118030", \
            "0.033970, 0.067570, 0.129670" \
          );
        }
      }
      timing () {
        related_pin : "RETN";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "0.367580, 0.412380, 0.495180", \
            "0.390980, 0.435780, 0.518580", \
            "0.460820, 0.505620, 0.588420" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.018430, 0.052030, 0.114130", \
            "0.022330, 0.055930, 0.118030", \
            "0.033970, 0.067570, 0.129670" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDDV;
        rise_power (power_3x3) {
          values ( \
            "0.035196, 0.035420, 0.035834", \
            "0.035976, 0.036200, 0.036614", \
            "0.038304, 0.038528, 0.038942" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.031196, 0.031420, 0.031834", \
            "0.031976, 0.032200, 0.032614", \
            "0.034304, 0.034528, 0.034942" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        related_pg_pin : VDDV;
        fall_power (power_3x3) {
          values ( \
            "0.043196, 0.043420, 0.043834", \
            "0.043976, 0.044200, 0.044614", \
            "0.046304, 0.046528, 0.046942" \
          );
        }
      }
      internal_power () {
        related_pin : "RETN";
        related_pg_pin : VDDV;
        fall_power (power_3x3) {
          values ( \
            "0.034196, 0.034420, 0.034834", \
            "0.034976, 0.035200, 0.035614", \
            "0.037304, 0.037528, 0.037942" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 500.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.165580, 0.188980, 0.258820" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.164650, 0.184150, 0.242350" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q * !Q_N)";
        rise_power (passive_3) {
          values ( \
            "0.010186, 0.010966, 0.013294" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.012186, 0.012966, 0.015294" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q * Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_3) {
          values ( \
            "0.016186, 0.016966, 0.019294" \
          );
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q * Q_N)";
        rise_power (passive_3) {
          values ( \
            "0.008186, 0.008966, 0.011294" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.009186, 0.009966, 0.012294" \
          );
        }
      }
      internal_power () {
        when : "(!D * RESET_B * Q * !Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_3) {
          values ( \
            "0.016186, 0.016966, 0.019294" \
          );
        }
      }
      internal_power () {
        rise_power (passive_3) {
          values ( \
            "0.020000, 0.020000, 0.020000" \
          );
        }
        fall_power (passive_3) {
          values ( \
            "0.020000, 0.020000, 0.020000" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.113720, 0.105920, 0.082640", \
            "0.137120, 0.129320, 0.106040", \
            "0.206960, 0.199160, 0.175880" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.102790, 0.098890, 0.087250", \
            "0.118390, 0.114490, 0.102850", \
            "0.164950, 0.161050, 0.149410" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.061860, -0.054060, -0.030780", \
            "-0.077460, -0.069660, -0.046380", \
            "-0.124020, -0.116220, -0.092940" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.030930, -0.027030, -0.015390", \
            "-0.038730, -0.034830, -0.023190", \
            "-0.062010, -0.058110, -0.046470" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0051;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.127440, 0.135240, 0.158520", \
            "0.150840, 0.158640, 0.181920", \
            "0.220680, 0.228480, 0.251760" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.107440, -0.115240, -0.138520", \
            "-0.130840, -0.138640, -0.161920", \
            "-0.200680, -0.208480, -0.231760" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ( \
            "0.145580, 0.168980, 0.238820" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.204860, 0.272060, 0.396260", \
            "0.212660, 0.279860, 0.404060", \
            "0.235940, 0.303140, 0.427340" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.023860, 0.068660, 0.151460", \
            "0.031660, 0.076460, 0.159260", \
            "0.054940, 0.099740, 0.182540" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.183860, 0.228660, 0.311460", \
            "0.191660, 0.236460, 0.319260", \
            "0.214940, 0.259740, 0.342540" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.017430, 0.051030, 0.113130", \
            "0.021330, 0.054930, 0.117030", \
            "0.032970, 0.066570, 0.128670" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ( \
            "0.255720, 0.300520, 0.383320", \
            "0.271320, 0.316120, 0.398920", \
            "0.317880, 0.362680, 0.445480" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.018430, 0.052030, 0.114130", \
            "0.022330, 0.055930, 0.118030", \
            "0.033970, 0.067570, 0.129670" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          values ( \
            "0.030196, 0.030420, 0.030834", \
            "0.030976, 0.031200, 0.031614", \
            "0.033304, 0.033528, 0.033942" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.028196, 0.028420, 0.028834", \
            "0.028976, 0.029200, 0.029614", \
            "0.031304, 0.031528, 0.031942" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (power_3x3) {
          values ( \
            "0.025196, 0.025420, 0.025834", \
            "0.025976, 0.026200, 0.026614", \
            "0.028304, 0.028528, 0.028942" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.254860, 0.322060, 0.446260", \
            "0.262660, 0.329860, 0.454060", \
            "0.285940, 0.353140, 0.477340" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.023860, 0.068660, 0.151460", \
            "0.031660, 0.076460, 0.159260", \
            "0.054940, 0.099740, 0.182540" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.233860, 0.278660, 0.361460", \
            "0.241660, 0.286460, 0.369260", \
            "0.264940, 0.309740, 0.392540" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.017430, 0.051030, 0.113130", \
            "0.021330, 0.054930, 0.117030", \
            "0.032970, 0.066570, 0.128670" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          values ( \
            "0.306720, 0.373920, 0.498120", \
            "0.322320, 0.389520, 0.513720", \
            "0.368880, 0.436080, 0.560280" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.023860, 0.068660, 0.151460", \
            "0.031660, 0.076460, 0.159260", \
            "0.054940, 0.099740, 0.182540" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0028;
    }
  }
}
