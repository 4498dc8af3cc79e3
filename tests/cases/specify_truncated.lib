library (specify_truncated) {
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
          "0.1200, 0.1300, 0.1400",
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
    