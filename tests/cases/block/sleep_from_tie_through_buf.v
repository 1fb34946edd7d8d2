// Test case: as small_ok, with the SLEEP net's aobuf_4 fed from a tiehi through a buf_2 of a logic row
module small (mode0b, mode1b, a, y);
  input mode0b;
  input mode1b;
  input a;
  output y;
  wire sleep, sleep_high, sleep_buffered;
  ogee__tiehi sleep_tie (.HI(sleep_high));
  ogee__buf_2 sleep_logic_buf (.A(sleep_high), .X(sleep_buffered));
  ogee__aobuf_4 sleep_buf (.A(sleep_buffered), .X(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__inv_1 inv (.A(a), .Y(y));
endmodule
