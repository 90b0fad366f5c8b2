/* test input written for the ratios tests: edk_biser and edk_mbiser with 3x3 tables and round middle values */
library (edkeep_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 2");
    index_2 ("0.001, 0.007, 0.05");
  }
  power_lut_template (energy_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 2");
    index_2 ("0.001, 0.007, 0.05");
  }
  power_lut_template (input_energy_template_3) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.3, 2");
  }
  cell (edk_biser) {
    area : 562.06;
    cell_leakage_power : 200;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK_SYS";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.08");
        }
      }
      timing () {
        related_pin : "CLK_SYS";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.5");
        }
        fall_constraint (scalar) {
          values ("0.5");
        }
      }
      internal_power () {
        when : "!SI & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & !CLK_SYS & !CLK_SCAN";
        rise_power (input_energy_template_3) {
          values ("0.31, 0.4, 0.91");
        }
        fall_power (input_energy_template_3) {
          values ("0.51, 0.6, 1.11");
        }
      }
    }
    pin (CLK_SYS) {
      direction : input;
      clock : true;
      internal_power () {
        when : "!D & !SI & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & !CLK_SCAN";
        rise_power (input_energy_template_3) {
          values ("0.41, 0.5, 1.31");
        }
      }
      internal_power () {
        when : "!D & !SI & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & CLK_SCAN";
        fall_power (input_energy_template_3) {
          values ("0.71, 0.8, 1.61");
        }
      }
    }
    pin (CLK_SCAN) {
      direction : input;
      clock : true;
      internal_power () {
        when : "!D & !SI & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & !CLK_SYS";
        rise_power (input_energy_template_3) {
          values ("6, 6, 6");
        }
      }
      internal_power () {
        when : "!D & !SI & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & CLK_SYS";
        fall_power (input_energy_template_3) {
          values ("6, 6, 6");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK_SCAN";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          values ("5, 5, 5", "5, 5, 5", "5, 5, 5");
        }
        cell_fall (delay_template_3x3) {
          values ("5, 5, 5", "5, 5, 5", "5, 5, 5");
        }
      }
      timing () {
        related_pin : "CLK_SYS";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          values ( \
            "0.51, 0.52, 0.93", \
            "0.55, 0.6, 0.95", \
            "0.71, 0.72, 1.13");
        }
        cell_fall (delay_template_3x3) {
          values ( \
            "0.61, 0.62, 0.83", \
            "0.65, 0.7, 0.85", \
            "0.81, 0.82, 1.03");
        }
      }
      internal_power () {
        related_pin : "CLK_SCAN";
        rise_power (energy_template_3x3) {
          values ("6, 6, 6", "6, 6, 6", "6, 6, 6");
        }
        fall_power (energy_template_3x3) {
          values ("6, 6, 6", "6, 6, 6", "6, 6, 6");
        }
      }
      internal_power () {
        related_pin : "CLK_SYS";
        rise_power (energy_template_3x3) {
          values ( \
            "0.81, 0.82, 0.83", \
            "0.91, 1, 1.01", \
            "1.71, 1.72, 1.73");
        }
        fall_power (energy_template_3x3) {
          values ( \
            "1.11, 1.12, 1.13", \
            "1.15, 1.2, 1.25", \
            "2.21, 2.22, 2.23");
        }
      }
    }
    pin (SO) {
      direction : output;
      internal_power () {
        related_pin : "CLK_SYS";
        rise_power (energy_template_3x3) {
          values ("7, 7, 7", "7, 7, 7", "7, 7, 7");
        }
        fall_power (energy_template_3x3) {
          values ("7, 7, 7", "7, 7, 7", "7, 7, 7");
        }
      }
    }
  }
  cell (edk_mbiser) {
    area : 630.6;
    cell_leakage_power : 300;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK_SYS";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.12");
        }
        fall_constraint (scalar) {
          values ("0.15");
        }
      }
      internal_power () {
        when : "!SDI & !SHIFT & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & !CLK_SYS & !CLK_SCAN";
        rise_power (input_energy_template_3) {
          values ("0.41, 0.5, 1.01");
        }
        fall_power (input_energy_template_3) {
          values ("0.61, 0.7, 1.21");
        }
      }
      internal_power () {
        when : "!SDI & SHIFT & TEST & !CAPTURE & !UPDATE & !SCA & !SCB & !CLK_SYS & !CLK_SCAN";
        rise_power (input_energy_template_3) {
          values ("9, 9, 9");
        }
        fall_power (input_energy_template_3) {
          values ("9, 9, 9");
        }
      }
    }
    pin (SHIFT) {
      direction : input;
    }
    pin (CLK_SYS) {
      direction : input;
      clock : true;
      internal_power () {
        when : "!D & !SDI & !SHIFT & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & !CLK_SCAN";
        rise_power (input_energy_template_3) {
          values ("0.51, 0.6, 1.41");
        }
        fall_power (input_energy_template_3) {
          values ("4, 4, 4");
        }
      }
      internal_power () {
        when : "!D & !SDI & !SHIFT & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & CLK_SCAN";
        fall_power (input_energy_template_3) {
          values ("0.82, 0.9, 1.72");
        }
      }
      internal_power () {
        when : "!D & !SDI & SHIFT & !TEST & CAPTURE & !UPDATE & !SCA & !SCB & CLK_SCAN";
        fall_power (input_energy_template_3) {
          values ("0.83, 1, 1.73");
        }
      }
      internal_power () {
        when : "!D & !SDI & SHIFT & TEST & !CAPTURE & !UPDATE & !SCA & !SCB & CLK_SCAN";
        fall_power (input_energy_template_3) {
          values ("5, 5, 5");
        }
      }
    }
    pin (CLK_SCAN) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK_SYS";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          values ( \
            "0.71, 0.72, 1.33", \
            "0.85, 0.9, 1.35", \
            "1.01, 1.02, 1.53");
        }
        cell_fall (delay_template_3x3) {
          values ( \
            "0.61, 0.62, 1.03", \
            "0.66, 0.75, 1.06", \
            "0.91, 0.92, 1.23");
        }
      }
      internal_power () {
        related_pin : "CLK_SYS";
        rise_power (energy_template_3x3) {
          values ( \
            "0.92, 0.93, 0.94", \
            "1.05, 1.1, 1.15", \
            "1.81, 1.82, 1.83");
        }
        fall_power (energy_template_3x3) {
          values ( \
            "1.21, 1.22, 1.23", \
            "1.25, 1.3, 1.35", \
            "2.31, 2.32, 2.33");
        }
      }
    }
    pin (SDO) {
      direction : output;
      internal_power () {
        related_pin : "CLK_SYS";
        rise_power (energy_template_3x3) {
          values ("8, 8, 8", "8, 8, 8", "8, 8, 8");
        }
        fall_power (energy_template_3x3) {
          values ("8, 8, 8", "8, 8, 8", "8, 8, 8");
        }
      }
    }
  }
}
