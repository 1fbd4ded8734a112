/* Test Liberty for the specify generator: 3 by 3 tables whose centre entry is the chosen point */
library (model_typ) {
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
  cell (aon_buf_x2) {
    area : 18.1440;
    cell_leakage_power : 250.0;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.05272, 0.06083, 0.06893", \
            "0.07299, 0.08110, 0.08921", \
            "0.09327, 0.10138, 0.10949" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.03250, 0.03750, 0.04250", \
            "0.04500, 0.05000, 0.05500", \
            "0.05750, 0.06250, 0.06750" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.04693, 0.05415, 0.06137", \
            "0.06498, 0.07220, 0.07942", \
            "0.08303, 0.09025, 0.09747" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.02600, 0.03000, 0.03400", \
            "0.03600, 0.04000, 0.04400", \
            "0.04600, 0.05000, 0.05400" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.00780, 0.00900, 0.01020", \
            "0.01080, 0.01200, 0.01320", \
            "0.01380, 0.01500, 0.01620" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.00715, 0.00825, 0.00935", \
            "0.00990, 0.01100, 0.01210", \
            "0.01265, 0.01375, 0.01485" \
          );
        }
      }
    }
  }
  cell (iso_and_x1) {
    area : 6.8040;
    cell_leakage_power : 90.0;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Y) {
      direction : output;
      function : "(A & !ISO)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.04115, 0.04747, 0.05380", \
            "0.05697, 0.06330, 0.06963", \
            "0.07279, 0.07913, 0.08546" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.03250, 0.03750, 0.04250", \
            "0.04500, 0.05000, 0.05500", \
            "0.05750, 0.06250, 0.06750" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.03536, 0.04080, 0.04624", \
            "0.04896, 0.05440, 0.05984", \
            "0.06256, 0.06800, 0.07344" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.02600, 0.03000, 0.03400", \
            "0.03600, 0.04000, 0.04400", \
            "0.04600, 0.05000, 0.05400" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.02958, 0.03413, 0.03868", \
            "0.04095, 0.04550, 0.05005", \
            "0.05232, 0.05687, 0.06143" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.03250, 0.03750, 0.04250", \
            "0.04500, 0.05000, 0.05500", \
            "0.05750, 0.06250, 0.06750" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.02379, 0.02745, 0.03111", \
            "0.03294, 0.03660, 0.04026", \
            "0.04209, 0.04575, 0.04941" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.02600, 0.03000, 0.03400", \
            "0.03600, 0.04000, 0.04400", \
            "0.04600, 0.05000, 0.05400" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.00325, 0.00375, 0.00425", \
            "0.00450, 0.00500, 0.00550", \
            "0.00575, 0.00625, 0.00675" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.00293, 0.00337, 0.00382", \
            "0.00405, 0.00450, 0.00495", \
            "0.00517, 0.00562, 0.00607" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (power_3x3) {
          values ( \
            "0.00260, 0.00300, 0.00340", \
            "0.00360, 0.00400, 0.00440", \
            "0.00460, 0.00500, 0.00540" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.00228, 0.00263, 0.00297", \
            "0.00315, 0.00350, 0.00385", \
            "0.00402, 0.00438, 0.00473" \
          );
        }
      }
    }
  }
}
