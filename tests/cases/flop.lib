/* two cells { with braces in a comment } */
library (cut) {
  capacitive_load_unit (1,pf);
  cell (flop) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "D";
        rise_power (scalar) { values ("0.010"); }
        fall_power (scalar) { values ("0.020"); }
      }
      internal_power () {
        when : "!D";
        rise_power (scalar) { values ("0.011"); }
        fall_power (scalar) { values ("0.019"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.010"); }
        fall_power (scalar) { values ("0.020"); }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("0.030"); }
        fall_power (scalar) { values ("0.040"); }
      }
    }
  }
  cell (inverter) {
    pin (Y) {
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (scalar) { values ("0.001"); }
      }
      internal_power () {
        related_pin : "C";
        rise_power (scalar) { values ("0.002"); }
      }
    }
  }
}
