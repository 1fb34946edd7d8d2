// Test case: the minimal routed block, one instance of each row cell; the order rule puts the switch-row fills before the larger half of the headers, header_x16
module min_block (sleep_in, mode0b, mode1b, a, y, hi, lo);
  input sleep_in;
  input mode0b;
  input mode1b;
  input a;
  output y;
  output hi;
  output lo;
  wire sleep, n;
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__header_x1 small_header (.SLEEP(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__header_x16 large_header (.SLEEP(sleep));
  ogee__fillkapwr_1 switch_fill_1 ();
  ogee__fillkapwr_2 switch_fill_2 ();
  ogee__fillkapwr_4 switch_fill_4 ();
  ogee__inv_1 inv (.A(a), .Y(n));
  ogee__buf_2 out_buf (.A(n), .X(y));
  ogee__tiehi hi_tie (.HI(hi));
  ogee__tielo lo_tie (.LO(lo));
  ogee__fill_1 logic_fill_1 ();
  ogee__fill_2 logic_fill_2 ();
  ogee__fill_4 logic_fill_4 ();
endmodule
