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
          index_2 ("0.001,