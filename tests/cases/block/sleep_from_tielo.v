// Test case: as small_ok, with the SLEEP net's aobuf_4 fed from a tielo of a logic row
module small (mode0b, mode1b, a, y);
  input mode0b;
  input mode1b;
  input a;
  output y;
  wire sleep, sleep_low;
  ogee__tielo sleep_tie (.LO(sleep_low));
  ogee__aobuf_4 sleep_buf (.A(sleep_low), .X(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__inv_1 inv (.A(a), .Y(y));
endmodule
