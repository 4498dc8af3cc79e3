library (specify_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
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
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.005, 0.02");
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
          "0.2000, 0.2100, 0.2200",
          "0.2200, 0.2300, 0.2400",
          "0.2400, 0.2500, 0.2600"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.1000, 0.1100, 0.1200",
          "0.1200, 0.13OO, 0.1400",
          "0.1400, 0.1500, 0.1600"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values (
          "0.0040, 0.0040, 0.0040",
          "0.0050, 0.0050, 0.0050",
          "0.0060, 0.0060, 0.0060"
          );
        }
        fall_power (energy_3x3) {
          values (
          "0.0020, 0.0020, 0.0020",
          "0.0030, 0.0030, 0.0030",
          "0.0040, 0.0040, 0.0040"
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
          "0.1100, 0.1200, 0.1300",
          "0.1300, 0.1400, 0.1500",
          "0.1500, 0.1600, 0.1700"
          );
        }
        cell_rise (delay_3x3) {
          values (
          "0.6500, 0.6600, 0.6700",
          "0.6700, 0.6800, 0.6900",
          "0.6900, 0.7000, 0.7100"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values (
          "0.0060, 0.0060, 0.0060",
          "0.0070, 0.0070, 0.0070",
          "0.0080, 0.0080, 0.0080"
          );
        }
        fall_power (energy_3x3) {
          values (
          "0.0030, 0.0030, 0.0030",
          "0.0040, 0.0040, 0.0040",
          "0.0050, 0.0050, 0.0050"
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
          "0.0900, 0.1000, 0.1100",
          "0.1100, 0.1200, 0.1300",
          "0.1300, 0.1400, 0.1500"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.1200, 0.1300, 0.1400",
          "0.1400, 0.1500, 0.1600",
          "0.1600, 0.1700, 0.1800"
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_3x3) {
          values (
          "0.0800, 0.0900, 0.1000",
          "0.1000, 0.1100, 0.1200",
          "0.1200, 0.1300, 0.1400"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.1400, 0.1500, 0.1600",
          "0.1600, 0.1700, 0.1800",
          "0.1800, 0.1900, 0.2000"
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values (
          "0.0950, 0.1050, 0.1150",
          "0.1150, 0.1250, 0.1350",
          "0.1350, 0.1450, 0.1550"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.1250, 0.1350, 0.1450",
          "0.1450, 0.1550, 0.1650",
          "0.1650, 0.1750, 0.1850"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values (
          "0.0030, 0.0030, 0.0030",
          "0.0040, 0.0040, 0.0040",
          "0.0050, 0.0050, 0.0050"
          );
        }
        fall_power (energy_3x3) {
          values (
          "0.0020, 0.0020, 0.0020",
          "0.0030, 0.0030, 0.0030",
          "0.0040, 0.0040, 0.0040"
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values (
          "0.0020, 0.0020, 0.0020",
          "0.0030, 0.0030, 0.0030",
          "0.0040, 0.0040, 0.0040"
          );
        }
        fall_power (energy_3x3) {
          values (
          "0.0040, 0.0040, 0.0040",
          "0.0050, 0.0050, 0.0050",
          "0.0060, 0.0060, 0.0060"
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
          "0.1000, 0.1100, 0.1200",
          "0.1200, 0.1300, 0.1400",
          "0.1400, 0.1500, 0.1600"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.1300, 0.1400, 0.1500",
          "0.1500, 0.1600, 0.1700",
          "0.1700, 0.1800, 0.1900"
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values (
          "0.1050, 0.1150, 0.1250",
          "0.1250, 0.1350, 0.1450",
          "0.1450, 0.1550, 0.1650"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.1350, 0.1450, 0.1550",
          "0.1550, 0.1650, 0.1750",
          "0.1750, 0.1850, 0.1950"
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values (
          "0.0600, 0.0700, 0.0800",
          "0.0800, 0.0900, 0.1000",
          "0.1000, 0.1100, 0.1200"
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
          "0.2100, 0.2200, 0.2300",
          "0.2300, 0.2400, 0.2500",
          "0.2500, 0.2600, 0.2700"
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values (
          "0.2200, 0.2300, 0.2400",
          "0.2400, 0.2500, 0.2600",
          "0.2600, 0.2700, 0.2800"
          );
        }
      }
      timing () {
        related_pin : "SI";
        cell_rise (delay_3x3) {
          values (
          "0.0600, 0.0700, 0.0800",
          "0.0800, 0.0900, 0.1000",
          "0.1000, 0.1100, 0.1200"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0700, 0.0800, 0.0900",
          "0.0900, 0.1000, 0.1100",
          "0.1100, 0.1200, 0.1300"
          );
        }
      }
      timing () {
        related_pin : "SE";
        cell_rise (delay_3x3) {
          values (
          "0.1500, 0.1600, 0.1700",
          "0.1700, 0.1800, 0.1900",
          "0.1900, 0.2000, 0.2100"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0900, 0.1000, 0.1100",
          "0.1100, 0.1200, 0.1300",
          "0.1300, 0.1400, 0.1500"
          );
        }
      }
      timing () {
        related_pin : "M";
        cell_rise (delay_3x3) {
          values (
          "0.0800, 0.0900, 0.1000",
          "0.1000, 0.1100, 0.1200",
          "0.1200, 0.1300, 0.1400"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0850, 0.0950, 0.1050",
          "0.1050, 0.1150, 0.1250",
          "0.1250, 0.1350, 0.1450"
          );
        }
      }
      timing () {
        related_pin : "MB";
        cell_rise (delay_3x3) {
          values (
          "0.0820, 0.0920, 0.1020",
          "0.1020, 0.1120, 0.1220",
          "0.1220, 0.1320, 0.1420"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0880, 0.0980, 0.1080",
          "0.1080, 0.1180, 0.1280",
          "0.1280, 0.1380, 0.1480"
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
          "0.0610, 0.0710, 0.0810",
          "0.0810, 0.0910, 0.1010",
          "0.1010, 0.1110, 0.1210"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0710, 0.0810, 0.0910",
          "0.0910, 0.1010, 0.1110",
          "0.1110, 0.1210, 0.1310"
          );
        }
      }
      timing () {
        related_pin : "KI";
        cell_rise (delay_3x3) {
          values (
          "0.0620, 0.0720, 0.0820",
          "0.0820, 0.0920, 0.1020",
          "0.1020, 0.1120, 0.1220"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0720, 0.0820, 0.0920",
          "0.0920, 0.1020, 0.1120",
          "0.1120, 0.1220, 0.1320"
          );
        }
      }
      timing () {
        related_pin : "M";
        cell_rise (delay_3x3) {
          values (
          "0.0810, 0.0910, 0.1010",
          "0.1010, 0.1110, 0.1210",
          "0.1210, 0.1310, 0.1410"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0860, 0.0960, 0.1060",
          "0.1060, 0.1160, 0.1260",
          "0.1260, 0.1360, 0.1460"
          );
        }
      }
      timing () {
        related_pin : "MB";
        cell_rise (delay_3x3) {
          values (
          "0.0830, 0.0930, 0.1030",
          "0.1030, 0.1130, 0.1230",
          "0.1230, 0.1330, 0.1430"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0890, 0.0990, 0.1090",
          "0.1090, 0.1190, 0.1290",
          "0.1290, 0.1390, 0.1490"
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
          "0.1600, 0.1700, 0.1800",
          "0.1800, 0.1900, 0.2000",
          "0.2000, 0.2100, 0.2200"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0900, 0.1000, 0.1100",
          "0.1100, 0.1200, 0.1300",
          "0.1300, 0.1400, 0.1500"
          );
        }
      }
      timing () {
        related_pin : "SI";
        cell_rise (delay_3x3) {
          values (
          "0.2300, 0.2400, 0.2500",
          "0.2500, 0.2600, 0.2700",
          "0.2700, 0.2800, 0.2900"
          );
        }
      }
      timing () {
        related_pin : "CI";
        cell_rise (delay_3x3) {
          values (
          "0.2400, 0.2500, 0.2600",
          "0.2600, 0.2700, 0.2800",
          "0.2800, 0.2900, 0.3000"
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values (
          "0.2500, 0.2600, 0.2700",
          "0.2700, 0.2800, 0.2900",
          "0.2900, 0.3000, 0.3100"
          );
        }
      }
      timing () {
        related_pin : "CE";
        cell_rise (delay_3x3) {
          values (
          "0.1200, 0.1300, 0.1400",
          "0.1400, 0.1500, 0.1600",
          "0.1600, 0.1700, 0.1800"
          );
        }
        cell_fall (delay_3x3) {
          values (
          "0.0950, 0.1050, 0.1150",
          "0.1150, 0.1250, 0.1350",
          "0.1350, 0.1450, 0.1550"
          );
        }
      }
    }
  }
}
