// A scan flip-flop with an inverter on its output, the inverter written first.
module probe_last (clk, scan_enable, scan_in, d, q_b, scan_out);
  input clk;
  input scan_enable;
  input scan_in;
  input d;
  output q_b;
  output scan_out;
  wire q;

  hvinv_1 output_inverter (.A(q), .Y(q_b));
  hvstahlsdff_probe register (.CK(clk), .D(d), .SI(scan_in), .EN(scan_enable), .Q(q), .SO(scan_out));
endmodule
