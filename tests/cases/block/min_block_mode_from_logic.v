// Test case: the minimal block with MODE1B driven from an inv_1 of a logic row, which the flow must refuse before it places anything
module min_block (sleep_in, mode0b, mode1b_in, a, y);
  input sleep_in;
  input mode0b;
  input mode1b_in;
  input a;
  output y;
  wire sleep, mode1b;
  ogee__inv_1 mode1b_inv (.A(mode1b_in), .Y(mode1b));
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__inv_1 inv (.A(a), .Y(y));
endmodule
