// Two scan flip-flops register the parities of a word and of its difference, and two STAHL latches hold them.
module placement_rows (clk, scan_enable, scan_in, a0, a1, a2, a3, a4, a5, a6, a7, b0, b1, b2, b3, b4, b5, b6, b7, q0, q1, mismatch, scan_out);
  input clk;
  input scan_enable;
  input scan_in;
  input a0;
  input a1;
  input a2;
  input a3;
  input a4;
  input a5;
  input a6;
  input a7;
  input b0;
  input b1;
  input b2;
  input b3;
  input b4;
  input b5;
  input b6;
  input b7;
  output q0;
  output q1;
  output mismatch;
  output scan_out;
  wire clk_b;
  wire scan_enable_b;
  wire diff0;
  wire diff1;
  wire diff2;
  wire diff3;
  wire diff4;
  wire diff5;
  wire diff6;
  wire diff7;
  wire word_parity0;
  wire word_parity1;
  wire word_parity2;
  wire word_parity3;
  wire word_parity4;
  wire word_parity5;
  wire diff_parity0;
  wire diff_parity1;
  wire diff_parity2;
  wire diff_parity3;
  wire diff_parity4;
  wire diff_parity5;
  wire word_parity;
  wire diff_parity;
  wire register0;
  wire register1;
  wire scan_link;
  wire scan_tail;
  wire early0;
  wire early1;
  wire late0;
  wire late1;
  wire late_mismatch;
  wire q0_b;
  wire q1_b;
  wire mismatch_b;
  wire scan_out_b;

  // clock and enable complements
  hvinv_1 clock_inverter (.A(clk), .Y(clk_b));
  hvinv_1 enable_inverter (.A(scan_enable), .Y(scan_enable_b));

  // bitwise difference
  hvxor2 difference0 (.A(a0), .B(b0), .X(diff0));
  hvxor2 difference1 (.A(a1), .B(b1), .X(diff1));
  hvxor2 difference2 (.A(a2), .B(b2), .X(diff2));
  hvxor2 difference3 (.A(a3), .B(b3), .X(diff3));
  hvxor2 difference4 (.A(a4), .B(b4), .X(diff4));
  hvxor2 difference5 (.A(a5), .B(b5), .X(diff5));
  hvxor2 difference6 (.A(a6), .B(b6), .X(diff6));
  hvxor2 difference7 (.A(a7), .B(b7), .X(diff7));

  // parity of the word
  hvxor2 word_parity_xor0 (.A(a0), .B(a1), .X(word_parity0));
  hvxor2 word_parity_xor1 (.A(a2), .B(a3), .X(word_parity1));
  hvxor2 word_parity_xor2 (.A(a4), .B(a5), .X(word_parity2));
  hvxor2 word_parity_xor3 (.A(a6), .B(a7), .X(word_parity3));
  hvxor2 word_parity_xor4 (.A(word_parity0), .B(word_parity1), .X(word_parity4));
  hvxor2 word_parity_xor5 (.A(word_parity2), .B(word_parity3), .X(word_parity5));
  hvxor2 word_parity_xor6 (.A(word_parity4), .B(word_parity5), .X(word_parity));

  // parity of the difference
  hvxor2 diff_parity_xor0 (.A(diff0), .B(diff1), .X(diff_parity0));
  hvxor2 diff_parity_xor1 (.A(diff2), .B(diff3), .X(diff_parity1));
  hvxor2 diff_parity_xor2 (.A(diff4), .B(diff5), .X(diff_parity2));
  hvxor2 diff_parity_xor3 (.A(diff6), .B(diff7), .X(diff_parity3));
  hvxor2 diff_parity_xor4 (.A(diff_parity0), .B(diff_parity1), .X(diff_parity4));
  hvxor2 diff_parity_xor5 (.A(diff_parity2), .B(diff_parity3), .X(diff_parity5));
  hvxor2 diff_parity_xor6 (.A(diff_parity4), .B(diff_parity5), .X(diff_parity));

  // scan chain
  hvstahlsdff_probe register_word (.CK(clk), .D(word_parity), .SI(scan_in), .EN(scan_enable), .Q(register0), .SO(scan_link));
  hvstahlsdff_probe register_diff (.CK(clk), .D(diff_parity), .SI(scan_link), .EN(scan_enable), .Q(register1), .SO(scan_tail));

  // latch pair on opposite phases
  hvstahl latch_early (.D0(register0), .D1(register1), .CK(clk), .CKB(clk_b), .EN(scan_enable), .ENB(scan_enable_b), .Q0(early0), .Q1(early1));
  hvstahl latch_late (.D0(early0), .D1(early1), .CK(clk_b), .CKB(clk), .EN(scan_enable), .ENB(scan_enable_b), .Q0(late0), .Q1(late1));
  hvxor2 compare (.A(late0), .B(late1), .X(late_mismatch));

  // output buffers
  hvinv_1 q0_inverter (.A(late0), .Y(q0_b));
  hvinv_1 q0_driver (.A(q0_b), .Y(q0));
  hvinv_1 q1_inverter (.A(late1), .Y(q1_b));
  hvinv_1 q1_driver (.A(q1_b), .Y(q1));
  hvinv_1 mismatch_inverter (.A(late_mismatch), .Y(mismatch_b));
  hvinv_1 mismatch_driver (.A(mismatch_b), .Y(mismatch));
  hvinv_1 scan_out_inverter (.A(scan_tail), .Y(scan_out_b));
  hvinv_1 scan_out_driver (.A(scan_out_b), .Y(scan_out));
endmodule
