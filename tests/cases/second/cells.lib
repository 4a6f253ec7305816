/* Test case of the second method: be_fa_1 and be_detff_tg_1 entries at the
   typical corner, written for the crate's tests. */
library (second_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (be_fa_1) {
    leakage_power () {
      value : 293.024;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 274.931;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 188.446;
      when : "A&B&CI";
    }
    pin (CO) {
      direction : "output";
      function : "((A&B)|(CI&(A|B)))";
      internal_power () {
        related_pin : "A";
        when : "(!B&CI)|(B&!CI)";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0102, 0.0109", \
            "0.0105, 0.0111" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0114, 0.0118", \
            "0.0116, 0.0121" \
          );
        }
      }
    }
    pin (S) {
      direction : "output";
      function : "((A^B)^CI)";
      internal_power () {
        related_pin : "A";
        when : "(!B&!CI)|(B&CI)";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00087, 0.00093", \
            "0.00089, 0.00097" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00121, 0.00125", \
            "0.00123, 0.00129" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CI)|(B&!CI)";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0111, 0.0117", \
            "0.0113, 0.0119" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0099, 0.0104", \
            "0.0101, 0.0106" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0301, 0.0302", \
            "0.0303, 0.0304" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00706;
      rise_capacitance : 0.00709;
      fall_capacitance : 0.00703;
      rise_capacitance_range (0.00700, 0.00804);
      fall_capacitance_range (0.00703, 0.00786);
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00840;
      rise_capacitance : 0.00843;
      fall_capacitance : 0.00836;
    }
  }
  cell (be_detff_tg_1) {
    leakage_power () {
      value : 399.066;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 371.311;
      when : "CLK&D&Q";
    }
    pin (Q) {
      direction : "output";
      state_function : "IQ";
      internal_node : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0301, 0.0342", \
            "0.0305, 0.0359" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0322, 0.0348", \
            "0.0327, 0.0363" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_CONSTRAINT_2) {
          index_1 ("0.0186, 0.51636");
          values ( \
            "0.1202, 0.3363" \
          );
        }
        fall_constraint (MPW_CONSTRAINT_2) {
          index_1 ("0.0186, 0.51636");
          values ( \
            "0.1436, 0.3218" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      rise_capacitance : 0.00381;
      fall_capacitance : 0.00382;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0632, -0.0127", \
            "0.2242, 0.1396" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.0420, -0.1343", \
            "0.1986, 0.0237" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0125, 0.0131" \
          );
        }
        fall_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0093, 0.0097" \
          );
        }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0129, 0.0132" \
          );
        }
        fall_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0206, 0.0211" \
          );
        }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0146, 0.0150" \
          );
        }
        fall_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0193, 0.0197" \
          );
        }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0208, 0.0211" \
          );
        }
        fall_power (PASSIVE_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.0084, 0.0088" \
          );
        }
      }
    }
  }
}
