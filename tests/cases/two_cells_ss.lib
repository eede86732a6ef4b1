/* Made-up round numbers for tests/test_views.py, slow corner; no run made them */

library (case_ss_1p08V_3p0V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.08);
  voltage_map (iovdd, 3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5, 2.0");
    index_2 ("1, 3, 10, 30");
  }
  power_lut_template (energy_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5, 2.0");
    index_2 ("1, 3, 10, 30");
  }
  cell (rota_out2_dfg) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 900;
      when : "!c2p&!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 6000;
      when : "!c2p&!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1300;
      when : "c2p&pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 9000;
      when : "c2p&pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1100;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 7500;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      drive_current : 2;
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1.6, 2.4, 4.8, 11.2", \
            "1.8, 2.6, 5.2, 11.6", \
            "2.1, 2.9, 5.8, 12.2" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1.3, 2.6, 7.3, 20.1", \
            "1.4, 2.7, 7.4, 20.2", \
            "1.5, 2.8, 7.5, 20.3" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1.9, 3, 6.4, 14.4", \
            "2.1, 3.2, 7, 15", \
            "2.4, 3.5, 7.6, 15.6" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1.1, 2.2, 6.2, 17.6", \
            "1.2, 2.3, 6.4, 17.8", \
            "1.3, 2.4, 6.6, 18" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : iovdd;
        rise_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "5.1, 5.2, 5.4, 5.9", \
            "5.3, 5.4, 5.6, 6.1", \
            "5.7, 5.8, 6, 6.5" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "4.3, 4.4, 4.5, 4.9", \
            "4.5, 4.6, 4.7, 5.1", \
            "4.8, 4.9, 5, 5.4" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.015, 0.015, 0.015, 0.015", \
            "0.025, 0.025, 0.025, 0.025", \
            "0.04, 0.04, 0.04, 0.04" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.035, 0.035, 0.035, 0.035", \
            "0.05, 0.05, 0.05, 0.05", \
            "0.08, 0.08, 0.08, 0.08" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.046;
      rise_capacitance : 0.044;
      fall_capacitance : 0.048;
    }
  }
  cell (rota_out2_gc) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 950;
      when : "!c2p&!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 6100;
      when : "!c2p&!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1350;
      when : "c2p&pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 9200;
      when : "c2p&pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1150;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 7650;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      drive_current : 2;
      related_ground_pin : iovss;
      related_power_pin : iovdd;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "2.2, 3.3, 7.3, 15.4", \
            "2.4, 3.5, 8, 16", \
            "2.7, 3.8, 8.6, 16.6" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1.2, 2.5, 7, 19.8", \
            "1.3, 2.6, 7.1, 19.9", \
            "1.4, 2.7, 7.2, 20" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1.6, 2.2, 4.1, 9.6", \
            "1.8, 2.4, 4.5, 10", \
            "2.1, 2.7, 5.1, 10.6" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1, 2.1, 6, 17.4", \
            "1.1, 2.2, 6.1, 17.5", \
            "1.2, 2.3, 6.2, 17.6" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : iovdd;
        rise_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "4.8, 4.9, 5.1, 5.6", \
            "5, 5.1, 5.3, 5.8", \
            "5.4, 5.5, 5.7, 6.2" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "4, 4.1, 4.2, 4.6", \
            "4.2, 4.3, 4.4, 4.8", \
            "4.5, 4.6, 4.7, 5.1" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.01, 0.01, 0.01, 0.01", \
            "0.02, 0.02, 0.02, 0.02", \
            "0.035, 0.035, 0.035, 0.035" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.03, 0.03, 0.03, 0.03", \
            "0.045, 0.045, 0.045, 0.045", \
            "0.07, 0.07, 0.07, 0.07" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.047;
      rise_capacitance : 0.045;
      fall_capacitance : 0.049;
    }
  }
}
