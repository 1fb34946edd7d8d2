// Test case: every row cell once; SLEEP from an aobuf_4, MODE0B from a port, MODE1B from an aobuf_4
module small (sleep_in, mode0b, mode1b_in, a, y);
  input sleep_in;
  input mode0b;
  input mode1b_in;
  input a;
  output y;
  wire sleep, mode1b;
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__aobuf_4 mode1b_buf (.A(mode1b_in), .X(mode1b));
  ogee__header_x1 small_header (.SLEEP(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__header_x16 large_header (.SLEEP(sleep));
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__inv_1 inv (.A(a), .Y(y));
  ogee__tap tap ();
endmodule
