// Test case: as small_ok, with the MODE1B buffer fed from a second aobuf_4 that is fed in turn from MODE1B
module small (sleep_in, mode0b, a, y);
  input sleep_in;
  input mode0b;
  input a;
  output y;
  wire sleep, mode1b, mode1b_back;
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__aobuf_4 mode1b_buf (.A(mode1b_back), .X(mode1b));
  ogee__aobuf_4 mode1b_back_buf (.A(mode1b), .X(mode1b_back));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__inv_1 inv (.A(a), .Y(y));
  ogee__tap tap ();
endmodule
