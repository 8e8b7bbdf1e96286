/* Small library for the Liberty reader tests. cell (ghost) { } stays
   inside this comment and must not be indexed. */
library (liberty_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (setup_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 1.5");
  }
  lu_table_template (ramp_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform (ramp_template) {
    driver_waveform_name : "steep";
    index_1 ("0.01, 1.5");
    index_2 ("0, 1");
    values ("0, 0.01", "0, 1.5");
  }
  normalized_driver_waveform (ramp_template) {
    index_1 ("0.01, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.00625, 0.0125", \
            "0, 0.9375, 1.875");
  }
  cell (small_inv) {
    area : 3.75;
    cell_footprint : "inv";
    leakage_power () {
      when : "A";
      value : 0.01;
    }
    leakage_power () {
      when : "!A";
      value : 0.0002;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 1.0");
          index_2 ("0.002, 0.2");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (small_dff) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0018;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (setup_2) {
          index_1 ("0.01, 1.5");
          values ("0.05, 0.1");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
