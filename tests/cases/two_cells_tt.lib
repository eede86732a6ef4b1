/* Made-up round numbers for tests/test_views.py, typical corner; no run made them */

library (case_tt_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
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
  nom_temperature : 25;
  nom_voltage : 1.2;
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
      value : 40;
      when : "!c2p&!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 300;
      when : "!c2p&!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 60;
      when : "c2p&pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 500;
      when : "c2p&pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 50;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 400;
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
            "1, 1.5, 3, 7", \
            "1.1, 1.6, 3.2, 7.2", \
            "1.3, 1.8, 3.6, 7.6" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.8, 1.6, 4.5, 12.5", \
            "0.9, 1.7, 4.6, 12.6", \
            "1, 1.8, 4.7, 12.7" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1.2, 1.9, 4, 9", \
            "1.3, 2, 4.4, 9.4", \
            "1.5, 2.2, 4.8, 9.8" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.7, 1.4, 3.9, 11", \
            "0.8, 1.5, 4, 11.1", \
            "0.9, 1.6, 4.1, 11.2" \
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
            "6, 6.1, 6.3, 6.8", \
            "6.2, 6.3, 6.5, 7", \
            "6.6, 6.7, 6.9, 7.4" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "5, 5.1, 5.2, 5.6", \
            "5.2, 5.3, 5.4, 5.8", \
            "5.5, 5.6, 5.7, 6.1" \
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
            "0.02, 0.02, 0.02, 0.02", \
            "0.03, 0.03, 0.03, 0.03", \
            "0.05, 0.05, 0.05, 0.05" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.04, 0.04, 0.04, 0.04", \
            "0.06, 0.06, 0.06, 0.06", \
            "0.09, 0.09, 0.09, 0.09" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.05;
      rise_capacitance : 0.048;
      fall_capacitance : 0.052;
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
      value : 45;
      when : "!c2p&!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 310;
      when : "!c2p&!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 65;
      when : "c2p&pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 520;
      when : "c2p&pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 55;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 415;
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
            "1.4, 2.1, 4.6, 9.6", \
            "1.5, 2.2, 5, 10", \
            "1.7, 2.4, 5.4, 10.4" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.75, 1.55, 4.35, 12.35", \
            "0.85, 1.65, 4.45, 12.45", \
            "0.95, 1.75, 4.55, 12.55" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "1, 1.4, 2.6, 6", \
            "1.1, 1.5, 2.8, 6.2", \
            "1.3, 1.7, 3.2, 6.6" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.65, 1.35, 3.75, 10.85", \
            "0.75, 1.45, 3.85, 10.95", \
            "0.85, 1.55, 3.95, 11.05" \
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
            "5.7, 5.8, 6, 6.5", \
            "5.9, 6, 6.2, 6.7", \
            "6.3, 6.4, 6.6, 7.1" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "4.7, 4.8, 4.9, 5.3", \
            "4.9, 5, 5.1, 5.5", \
            "5.2, 5.3, 5.4, 5.8" \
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
            "0.045, 0.045, 0.045, 0.045" \
          );
        }
        fall_power (energy_3x4) {
          index_1 ("0.05, 0.5, 2.0");
          index_2 ("1, 3, 10, 30");
          values ( \
            "0.035, 0.035, 0.035, 0.035", \
            "0.055, 0.055, 0.055, 0.055", \
            "0.085, 0.085, 0.085, 0.085" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      related_ground_pin : vss;
      related_power_pin : vdd;
      capacitance : 0.051;
      rise_capacitance : 0.049;
      fall_capacitance : 0.053;
    }
  }
}
