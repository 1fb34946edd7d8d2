// Test case: the minimal block with no mmhead_2m; the netlist check notes the missing row cell
module min_block (sleep_in, mode0b_4m, mode1b_4m, mode2b_4m, mode3b_4m, a, y, hi, lo);
  input sleep_in;
  input mode0b_4m;
  input mode1b_4m;
  input mode2b_4m;
  input mode3b_4m;
  input a;
  output y;
  output hi;
  output lo;
  wire sleep, n;
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__header_x1 small_header (.SLEEP(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__header_x16 large_header (.SLEEP(sleep));
  ogee__mmhead_4m mmhead_4m (.SLEEP(sleep), .MODE0B(mode0b_4m), .MODE1B(mode1b_4m), .MODE2B(mode2b_4m), .MODE3B(mode3b_4m));
  ogee__inv_1 inv (.A(a), .Y(n));
  ogee__buf_2 out_buf (.A(n), .X(y));
  ogee__tiehi hi_tie (.HI(hi));
  ogee__tielo lo_tie (.LO(lo));
  ogee__fill_1 logic_fill_1 ();
  ogee__fill_2 logic_fill_2 ();
  ogee__fill_4 logic_fill_4 ();
  ogee__fillkapwr_1 switch_fill_1 ();
  ogee__fillkapwr_2 switch_fill_2 ();
  ogee__fillkapwr_4 switch_fill_4 ();
endmodule
