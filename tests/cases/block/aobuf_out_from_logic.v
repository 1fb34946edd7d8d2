// Test case: the minimal block with a second aobuf_4 that takes the inv_1's output to a port; in dream its input floats between the rails
module min_block (sleep_in, mode0b, mode1b, a, y, z);
  input sleep_in;
  input mode0b;
  input mode1b;
  input a;
  output y;
  output z;
  wire sleep;
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__inv_1 inv (.A(a), .Y(y));
  ogee__aobuf_4 out_buf (.A(y), .X(z));
endmodule
