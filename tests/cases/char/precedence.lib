library (precedence) {
  time_unit : "1ns";
  cell (hvprecedence) {
    area : 9.072;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (P) { direction : output; function : "A^B&C"; }
    pin (Q) { direction : output; function : "A&B^C"; }
    pin (R) { direction : output; function : "!A^B"; }
    pin (S) { direction : output; function : "A|B&C"; }
    pin (T) { direction : output; function : "A+B*C"; }
    pin (U) { direction : output; function : "!(A|B)^C"; }
    pin (V) { direction : output; function : "A&!(B+!C)|!A&B"; }
    pin (W) { direction : output; function : "1"; }
    pin (Z) { direction : output; function : "0"; }
  }
}
