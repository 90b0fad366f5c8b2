/* test input written for the ratios tests: edk_biser and edk_mbiser with 3x3 delay and energy tables, 5x5 constraint tables and round middle values, leakage as at ss */
library (edkeep_ss_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3;
  lu_table_template (constraint_template_5x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.12, 0.3, 0.8, 2");
    index_2 ("0.05, 0.12, 0.3, 0.8, 2");
  }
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
    cell_leakage_power : 2000;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK_SYS";
        timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) {
          values ( \
          "0.2, 0.201, 0.202, 0.203, 0.204", \
          "0.21, 0.211, 0.212, 0.213, 0.214", \
          "0.22, 0.221, 0.1, 0.223, 0.224", \
          "0.23, 0.231, 0.232, 0.233, 0.234", \
          "0.24, 0.241, 0.242, 0.243, 0.244");
        }
        fall_constraint (constraint_template_5x5) {
          values ( \
          "0.3, 0.301, 0.302, 0.303, 0.304", \
          "0.31, 0.311, 0.312, 0.313, 0.314", \
          "0.32, 0.321, 0.08, 0.323, 0.324", \
          "0.33, 0.331, 0.332, 0.333, 0.334", \
          "0.34, 0.341, 0.342, 0.343, 0.344");
        }
      }
      timing () {
        related_pin : "CLK_SYS";
        timing_type : hold_rising;
        rise_constraint (constraint_template_5x5) {
          values ( \
          "0.6, 0.601, 0.602, 0.603, 0.604", \
          "0.61, 0.611, 0.612, 0.613, 0.614", \
          "0.62, 0.621, 0.5, 0.623, 0.624", \
          "0.63, 0.631, 0.632, 0.633, 0.634", \
          "0.64, 0.641, 0.642, 0.643, 0.644");
        }
        fall_constraint (constraint_template_5x5) {
          values ( \
          "0.7, 0.701, 0.702, 0.703, 0.704", \
          "0.71, 0.711, 0.712, 0.713, 0.714", \
          "0.72, 0.721, 0.5, 0.723, 0.724", \
          "0.73, 0.731, 0.732, 0.733, 0.734", \
          "0.74, 0.741, 0.742, 0.743, 0.744");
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
    cell_leakage_power : 2600;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK_SYS";
        timing_type : setup_rising;
        rise_constraint (constraint_template_5x5) {
          values ( \
          "0.4, 0.401, 0.402, 0.403, 0.404", \
          "0.41, 0.411, 0.412, 0.413, 0.414", \
          "0.42, 0.421, 0.12, 0.423, 0.424", \
          "0.43, 0.431, 0.432, 0.433, 0.434", \
          "0.44, 0.441, 0.442, 0.443, 0.444");
        }
        fall_constraint (constraint_template_5x5) {
          values ( \
          "0.5, 0.501, 0.502, 0.503, 0.504", \
          "0.51, 0.511, 0.512, 0.513, 0.514", \
          "0.52, 0.521, 0.15, 0.523, 0.524", \
          "0.53, 0.531, 0.532, 0.533, 0.534", \
          "0.54, 0.541, 0.542, 0.543, 0.544");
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
