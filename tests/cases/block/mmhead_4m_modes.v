// Test case: a header_x4 and an mmhead_4m, each mode pin buffered by its own aobuf_4 from its own port
module modes (sleep_in, mode0b_in, mode1b_in, mode2b_in, mode3b_in, a, y);
  input sleep_in;
  input mode0b_in;
  input mode1b_in;
  input mode2b_in;
  input mode3b_in;
  input a;
  output y;
  wire sleep, mode0b, mode1b, mode2b, mode3b;
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__aobuf_4 mode0b_buf (.A(mode0b_in), .X(mode0b));
  ogee__aobuf_4 mode1b_buf (.A(mode1b_in), .X(mode1b));
  ogee__aobuf_4 mode2b_buf (.A(mode2b_in), .X(mode2b));
  ogee__aobuf_4 mode3b_buf (.A(mode3b_in), .X(mode3b));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__mmhead_4m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b), .MODE2B(mode2b), .MODE3B(mode3b));
  ogee__inv_1 inv (.A(a), .Y(y));
endmodule
