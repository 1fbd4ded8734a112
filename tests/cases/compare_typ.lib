/* Test Liberty for the kit comparison: every table is linear in slew and load, so any point can be worked by hand */
library (compare_typ) {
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
    area : 29.0304;
    cell_leakage_power : 250.0;
    pin (A) {
      direction : input;
      capacitance : 0.0028;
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
            "0.046580, 0.068980, 0.110380", \
            "0.069980, 0.092380, 0.133780", \
            "0.139820, 0.162220, 0.203620" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.025720, 0.070520, 0.153320", \
            "0.041320, 0.086120, 0.168920", \
            "0.087880, 0.132680, 0.215480" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.040450, 0.058370, 0.091490", \
            "0.059950, 0.077870, 0.110990", \
            "0.118150, 0.136070, 0.169190" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.018360, 0.051960, 0.114060", \
            "0.026160, 0.059760, 0.121860", \
            "0.049440, 0.083040, 0.145140" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.008236, 0.009356, 0.011426", \
            "0.009016, 0.010136, 0.012206", \
            "0.011344, 0.012464, 0.014534" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.007226, 0.008122, 0.009778", \
            "0.008006, 0.008902, 0.010558", \
            "0.010334, 0.011230, 0.012886" \
          );
        }
      }
    }
  }
  cell (iso_and_x1) {
    area : 7.2576;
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
            "0.059580, 0.149180, 0.314780", \
            "0.082980, 0.172580, 0.338180", \
            "0.152820, 0.242420, 0.408020" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.039720, 0.174120, 0.422520", \
            "0.055320, 0.189720, 0.438120", \
            "0.101880, 0.236280, 0.484680" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.046650, 0.091450, 0.174250", \
            "0.066150, 0.110950, 0.193750", \
            "0.124350, 0.169150, 0.251950" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.024860, 0.092060, 0.216260", \
            "0.032660, 0.099860, 0.224060", \
            "0.055940, 0.123140, 0.247340" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.037720, 0.127320, 0.292920", \
            "0.053320, 0.142920, 0.308520", \
            "0.099880, 0.189480, 0.355080" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.041580, 0.175980, 0.424380", \
            "0.064980, 0.199380, 0.447780", \
            "0.134820, 0.269220, 0.517620" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.024790, 0.069590, 0.152390", \
            "0.036490, 0.081290, 0.164090", \
            "0.071410, 0.116210, 0.199010" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.026720, 0.093920, 0.218120", \
            "0.042320, 0.109520, 0.233720", \
            "0.088880, 0.156080, 0.280280" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.005216, 0.005888, 0.007130", \
            "0.005996, 0.006668, 0.007910", \
            "0.008324, 0.008996, 0.010238" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.004206, 0.004654, 0.005482", \
            "0.004986, 0.005434, 0.006262", \
            "0.007314, 0.007762, 0.008590" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (power_3x3) {
          values ( \
            "0.003206, 0.003654, 0.004482", \
            "0.003986, 0.004434, 0.005262", \
            "0.006314, 0.006762, 0.007590" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.002196, 0.002420, 0.002834", \
            "0.002976, 0.003200, 0.003614", \
            "0.005304, 0.005528, 0.005942" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 180.0;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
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
            "0.051580, 0.073980, 0.115380", \
            "0.074980, 0.097380, 0.138780", \
            "0.144820, 0.167220, 0.208620" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.025720, 0.070520, 0.153320", \
            "0.041320, 0.086120, 0.168920", \
            "0.087880, 0.132680, 0.215480" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.045450, 0.063370, 0.096490", \
            "0.064950, 0.082870, 0.115990", \
            "0.123150, 0.141070, 0.174190" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.018360, 0.051960, 0.114060", \
            "0.026160, 0.059760, 0.121860", \
            "0.049440, 0.083040, 0.145140" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.009236, 0.010356, 0.012426", \
            "0.010016, 0.011136, 0.013206", \
            "0.012344, 0.013464, 0.015534" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.008226, 0.009122, 0.010778", \
            "0.009006, 0.009902, 0.011558", \
            "0.011334, 0.012230, 0.013886" \
          );
        }
      }
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 120.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (X) {
      direction : output;
      function : "(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.067580, 0.112380, 0.195180", \
            "0.090980, 0.135780, 0.218580", \
            "0.160820, 0.205620, 0.288420" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.030720, 0.075520, 0.158320", \
            "0.046320, 0.091120, 0.173920", \
            "0.092880, 0.137680, 0.220480" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.056650, 0.101450, 0.184250", \
            "0.076150, 0.120950, 0.203750", \
            "0.134350, 0.179150, 0.261950" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.024860, 0.092060, 0.216260", \
            "0.032660, 0.099860, 0.224060", \
            "0.055940, 0.123140, 0.247340" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.077580, 0.122380, 0.205180", \
            "0.100980, 0.145780, 0.228580", \
            "0.170820, 0.215620, 0.298420" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.030720, 0.075520, 0.158320", \
            "0.046320, 0.091120, 0.173920", \
            "0.092880, 0.137680, 0.220480" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.066650, 0.111450, 0.194250", \
            "0.086150, 0.130950, 0.213750", \
            "0.144350, 0.189150, 0.271950" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.024860, 0.092060, 0.216260", \
            "0.032660, 0.099860, 0.224060", \
            "0.055940, 0.123140, 0.247340" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.004216, 0.004888, 0.006130", \
            "0.004996, 0.005668, 0.006910", \
            "0.007324, 0.007996, 0.009238" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.004206, 0.004654, 0.005482", \
            "0.004986, 0.005434, 0.006262", \
            "0.007314, 0.007762, 0.008590" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_3x3) {
          values ( \
            "0.005216, 0.005888, 0.007130", \
            "0.005996, 0.006668, 0.007910", \
            "0.008324, 0.008996, 0.010238" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.005206, 0.005654, 0.006482", \
            "0.005986, 0.006434, 0.007262", \
            "0.008314, 0.008762, 0.009590" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60.0;
    pin (A) {
      direction : input;
      capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
