library (specify_ss) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  nom_voltage : 1.08;
  nom_temperature : 125;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 50, 200");
    index_2 ("1, 5, 20");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 50, 200");
    index_2 ("1, 5, 20");
  }
  cell (elv_dly_l1) {
    area : 2.8804;
    pin (A) { direction : input; capacitance : 0.0012; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values (
          "340.0000, 357.0000, 374.0000",
          "374.0000, 391.0000, 408.0000",
          "408.0000, 425.0000, 442.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "170.0000, 187.0000, 204.0000",
          "204.0000, 221.0000, 238.0000",
          "238.0000, 255.0000, 272.0000"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values (
          "5.2000, 5.2000, 5.2000",
          "6.5000, 6.5000, 6.5000",
          "7.8000, 7.8000, 7.8000"
          );
        }
        fall_power (energy_3x3) {
          values (
          "2.6000, 2.6000, 2.6000",
          "3.9000, 3.9000, 3.9000",
          "5.2000, 5.2000, 5.2000"
          );
        }
      }
    }
  }
  cell (elv_dly_l4) {
    area : 2.8804;
    pin (A) { direction : input; capacitance : 0.0012; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values (
          "187.0000, 204.0000, 221.0000",
          "221.0000, 238.0000, 255.0000",
          "255.0000, 272.0000, 289.0000"
          );
        }
        cell_rise (delay_3x3) {
          values (
          "1105.0000, 1122.0000, 1139.0000",
          "1139.0000, 1156.0000, 1173.0000",
          "1173.0000, 1190.0000, 1207.0000"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values (
          "7.8000, 7.8000, 7.8000",
          "9.1000, 9.1000, 9.1000",
          "10.4000, 10.4000, 10.4000"
          );
        }
        fall_power (energy_3x3) {
          values (
          "3.9000, 3.9000, 3.9000",
          "5.2000, 5.2000, 5.2000",
          "6.5000, 6.5000, 6.5000"
          );
        }
      }
    }
  }
  cell (elv_c2) {
    area : 4.8384;
    pin (A) { direction : input; capacitance : 0.0015; }
    pin (B) { direction : input; capacitance : 0.0015; }
    pin (Q) {
      direction : output;
      function : "(A&B) | (A&Q) | (B&Q)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_3x3) {
          values (
          "153.0000, 170.0000, 187.0000",
          "187.0000, 204.0000, 221.0000",
          "221.0000, 238.0000, 255.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "204.0000, 221.0000, 238.0000",
          "238.0000, 255.0000, 272.0000",
          "272.0000, 289.0000, 306.0000"
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_3x3) {
          values (
          "136.0000, 153.0000, 170.0000",
          "170.0000, 187.0000, 204.0000",
          "204.0000, 221.0000, 238.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "238.0000, 255.0000, 272.0000",
          "272.0000, 289.0000, 306.0000",
          "306.0000, 323.0000, 340.0000"
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values (
          "161.5000, 178.5000, 195.5000",
          "195.5000, 212.5000, 229.5000",
          "229.5000, 246.5000, 263.5000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "212.5000, 229.5000, 246.5000",
          "246.5000, 263.5000, 280.5000",
          "280.5000, 297.5000, 314.5000"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values (
          "3.9000, 3.9000, 3.9000",
          "5.2000, 5.2000, 5.2000",
          "6.5000, 6.5000, 6.5000"
          );
        }
        fall_power (energy_3x3) {
          values (
          "2.6000, 2.6000, 2.6000",
          "3.9000, 3.9000, 3.9000",
          "5.2000, 5.2000, 5.2000"
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values (
          "2.6000, 2.6000, 2.6000",
          "3.9000, 3.9000, 3.9000",
          "5.2000, 5.2000, 5.2000"
          );
        }
        fall_power (energy_3x3) {
          values (
          "5.2000, 5.2000, 5.2000",
          "6.5000, 6.5000, 6.5000",
          "7.8000, 7.8000, 7.8000"
          );
        }
      }
    }
  }
  cell (elv_c2r) {
    area : 5.7600;
    pin (A) { direction : input; capacitance : 0.0015; }
    pin (B) { direction : input; capacitance : 0.0015; }
    pin (RN) { direction : input; capacitance : 0.0010; }
    pin (Q) {
      direction : output;
      function : "RN & ((A&B) | (A&Q) | (B&Q))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values (
          "170.0000, 187.0000, 204.0000",
          "204.0000, 221.0000, 238.0000",
          "238.0000, 255.0000, 272.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "221.0000, 238.0000, 255.0000",
          "255.0000, 272.0000, 289.0000",
          "289.0000, 306.0000, 323.0000"
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values (
          "178.5000, 195.5000, 212.5000",
          "212.5000, 229.5000, 246.5000",
          "246.5000, 263.5000, 280.5000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "229.5000, 246.5000, 263.5000",
          "263.5000, 280.5000, 297.5000",
          "297.5000, 314.5000, 331.5000"
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values (
          "102.0000, 119.0000, 136.0000",
          "136.0000, 153.0000, 170.0000",
          "170.0000, 187.0000, 204.0000"
          );
        }
      }
    }
  }
  cell (elv_bkfa) {
    area : 58.0608;
    pin (SI) { direction : input; capacitance : 0.0015; }
    pin (CI) { direction : input; capacitance : 0.0015; }
    pin (A) { direction : input; capacitance : 0.0015; }
    pin (KI) { direction : input; capacitance : 0.0015; }
    pin (CE) { direction : input; capacitance : 0.0015; }
    pin (SE) { direction : input; capacitance : 0.0015; }
    pin (M) { direction : input; capacitance : 0.0015; }
    pin (MB) { direction : input; capacitance : 0.0015; }
    pin (SO) {
      direction : output;
      timing () {
        related_pin : "CI";
        cell_rise (delay_3x3) {
          values (
          "210.0000, 220.0000, 230.0000",
          "230.0000, 240.0000, 250.0000",
          "250.0000, 260.0000, 270.0000"
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values (
          "220.0000, 230.0000, 240.0000",
          "240.0000, 250.0000, 260.0000",
          "260.0000, 270.0000, 280.0000"
          );
        }
      }
      timing () {
        related_pin : "SI";
        cell_rise (delay_3x3) {
          values (
          "102.0000, 119.0000, 136.0000",
          "136.0000, 153.0000, 170.0000",
          "170.0000, 187.0000, 204.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "119.0000, 136.0000, 153.0000",
          "153.0000, 170.0000, 187.0000",
          "187.0000, 204.0000, 221.0000"
          );
        }
      }
      timing () {
        related_pin : "SE";
        cell_rise (delay_3x3) {
          values (
          "255.0000, 272.0000, 289.0000",
          "289.0000, 306.0000, 323.0000",
          "323.0000, 340.0000, 357.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "153.0000, 170.0000, 187.0000",
          "187.0000, 204.0000, 221.0000",
          "221.0000, 238.0000, 255.0000"
          );
        }
      }
      timing () {
        related_pin : "M";
        cell_rise (delay_3x3) {
          values (
          "136.0000, 153.0000, 170.0000",
          "170.0000, 187.0000, 204.0000",
          "204.0000, 221.0000, 238.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "144.5000, 161.5000, 178.5000",
          "178.5000, 195.5000, 212.5000",
          "212.5000, 229.5000, 246.5000"
          );
        }
      }
      timing () {
        related_pin : "MB";
        cell_rise (delay_3x3) {
          values (
          "139.4000, 156.4000, 173.4000",
          "173.4000, 190.4000, 207.4000",
          "207.4000, 224.4000, 241.4000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "149.6000, 166.6000, 183.6000",
          "183.6000, 200.6000, 217.6000",
          "217.6000, 234.6000, 251.6000"
          );
        }
      }
    }
    pin (CO) {
      direction : output;
      timing () {
        related_pin : "CI";
        cell_rise (delay_3x3) {
          values (
          "103.7000, 120.7000, 137.7000",
          "137.7000, 154.7000, 171.7000",
          "171.7000, 188.7000, 205.7000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "120.7000, 137.7000, 154.7000",
          "154.7000, 171.7000, 188.7000",
          "188.7000, 205.7000, 222.7000"
          );
        }
      }
      timing () {
        related_pin : "KI";
        cell_rise (delay_3x3) {
          values (
          "105.4000, 122.4000, 139.4000",
          "139.4000, 156.4000, 173.4000",
          "173.4000, 190.4000, 207.4000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "122.4000, 139.4000, 156.4000",
          "156.4000, 173.4000, 190.4000",
          "190.4000, 207.4000, 224.4000"
          );
        }
      }
      timing () {
        related_pin : "M";
        cell_rise (delay_3x3) {
          values (
          "137.7000, 154.7000, 171.7000",
          "171.7000, 188.7000, 205.7000",
          "205.7000, 222.7000, 239.7000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "146.2000, 163.2000, 180.2000",
          "180.2000, 197.2000, 214.2000",
          "214.2000, 231.2000, 248.2000"
          );
        }
      }
      timing () {
        related_pin : "MB";
        cell_rise (delay_3x3) {
          values (
          "141.1000, 158.1000, 175.1000",
          "175.1000, 192.1000, 209.1000",
          "209.1000, 226.1000, 243.1000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "151.3000, 168.3000, 185.3000",
          "185.3000, 202.3000, 219.3000",
          "219.3000, 236.3000, 253.3000"
          );
        }
      }
    }
    pin (KO) {
      direction : output;
      timing () {
        related_pin : "SE";
        cell_rise (delay_3x3) {
          values (
          "160.0000, 170.0000, 180.0000",
          "180.0000, 190.0000, 200.0000",
          "200.0000, 210.0000, 220.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "90.0000, 100.0000, 110.0000",
          "110.0000, 120.0000, 130.0000",
          "130.0000, 140.0000, 150.0000"
          );
        }
      }
      timing () {
        related_pin : "SI";
        cell_rise (delay_3x3) {
          values (
          "230.0000, 240.0000, 250.0000",
          "250.0000, 260.0000, 270.0000",
          "270.0000, 280.0000, 290.0000"
          );
        }
      }
      timing () {
        related_pin : "CI";
        cell_rise (delay_3x3) {
          values (
          "240.0000, 250.0000, 260.0000",
          "260.0000, 270.0000, 280.0000",
          "280.0000, 290.0000, 300.0000"
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values (
          "250.0000, 260.0000, 270.0000",
          "270.0000, 280.0000, 290.0000",
          "290.0000, 300.0000, 310.0000"
          );
        }
      }
      timing () {
        related_pin : "CE";
        cell_rise (delay_3x3) {
          values (
          "204.0000, 221.0000, 238.0000",
          "238.0000, 255.0000, 272.0000",
          "272.0000, 289.0000, 306.0000"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "161.5000, 178.5000, 195.5000",
          "195.5000, 212.5000, 229.5000",
          "229.5000, 246.5000, 263.5000"
          );
        }
      }
    }
  }
}
