// A scan flip-flop with an inverter on its output and a tap cell of its own, which makes a tap column.
module tap_inside (clk, scan_enable, scan_in, d, q_b, scan_out);
  input clk;
  input scan_enable;
  input scan_in;
  input d;
  output q_b;
  output scan_out;
  wire q;

  hvstahlsdff_probe register (.CK(clk), .D(d), .SI(scan_in), .EN(scan_enable), .Q(q), .SO(scan_out));
  hvinv_1 output_inverter (.A(q), .Y(q_b));
  hvtap column_tap ();
endmodule
