// Test case: as small_ok, with MODE0B held high by a tiehi of a logic row
module small (sleep_in, mode1b, a, y);
  input sleep_in;
  input mode1b;
  input a;
  output y;
  wire sleep, mode0b;
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__tiehi mode0b_tie (.HI(mode0b));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__inv_1 inv (.A(a), .Y(y));
endmodule
