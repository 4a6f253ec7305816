/* bench_detff_tg_sweep.sh : constraints of be_detff_tg_1 and a decoy */
library (bedge_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (MPW_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  cell (be_detff_tg_2) {
    area : 54.432;
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.402, 0.6436, 1.0101" \
          );
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.419, 0.6218, 0.8887" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.352, 0.2625, 0.121", \
            "0.5108, 0.4092, 0.2676", \
            "0.7535, 0.6406, 0.499" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.319, 0.156, -0.0867", \
            "0.4832, 0.3083, 0.0454", \
            "0.7057, 0.5308, 0.2678" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.315, 0.4737, 0.6759", \
            "0.1577, 0.3213, 0.5438", \
            "-0.085, 0.0617, 0.2842" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.255, 0.3398, 0.4409", \
            "0.1197, 0.2043, 0.3055", \
            "-0.0427, 0.0369, 0.138" \
          );
        }
      }
    }
  }
  cell (be_detff_tg_1) {
    area : 54.432;
    dont_use : true;
    statetable ("CLK D", "IQ") {
      table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1708, 0.2449, 0.3596, 0.6782, 1.0089", \
            "0.2057, 0.2798, 0.3945, 0.7132, 1.0442", \
            "0.2938, 0.368, 0.4827, 0.8014, 1.1314", \
            "0.4848, 0.5582, 0.6728, 0.9919, 1.3218", \
            "0.6333, 0.7062, 0.8205, 1.1401, 1.4709" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0038831;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.102, 0.3436, 0.7101" \
          );
        }
        fall_constraint (MPW_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.119, 0.3218, 0.5887" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00643312;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.052, -0.0375, -0.1791", \
            "0.2108, 0.1092, -0.0324", \
            "0.4535, 0.3406, 0.199" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.019, -0.144, -0.3867", \
            "0.1832, 0.0083, -0.2546", \
            "0.4057, 0.2308, -0.0322" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0429, 0.053, 0.2148", \
            "-0.1953, -0.0937, 0.0681", \
            "-0.4177, -0.3218, -0.16" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0039, 0.1598, 0.4227", \
            "-0.1562, 0.0131, 0.276", \
            "-0.3584, -0.2005, 0.0827" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0019, -0.1599, -0.3621", \
            "0.1674, 0.0037, -0.1985", \
            "0.4303, 0.2723, 0.0498" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0567, -0.0223, -0.1032", \
            "0.1977, 0.1131, 0.0322", \
            "0.3798, 0.2839, 0.203" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.015, 0.1737, 0.3759", \
            "-0.1423, 0.0213, 0.2438", \
            "-0.385, -0.2383, -0.0158" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.045, 0.0398, 0.1409", \
            "-0.1803, -0.0957, 0.0055", \
            "-0.3421, -0.2631, -0.162" \
          );
        }
      }
    }
  }
}
