library (tight_braces) {
  cell (hvtap) { pg_pin (VDD) { pg_type : primary_power; };area : 6.048; };cell (hvfill_1) { area : 3.024; };}
