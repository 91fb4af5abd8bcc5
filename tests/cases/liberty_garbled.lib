/* Two cells with a broken group and no closing brace, which must not be read */
library (two_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  cell (inv) {
    area : 2;
    cell_leakage_power : 10;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.001");
        }
        fall_power (scalar) {
          values ("0.003");
        }
      }
    }
  }
  cell (dff) 
    area : 8;;
    area : 8;
    cell_leakage_power : 30;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.003;
      internal_power () {
        rise_power (scalar) {
          values ("0.004");
        }
        fall_power (scalar) {
          values ("0.006");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
    }
  }
