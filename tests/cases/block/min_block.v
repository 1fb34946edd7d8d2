// Test case: the minimal routed block, one instance of each row cell; the order rule puts mmhead_2m at the switch row's right end
module min_block (sleep_in, mode0b, mode1b, a, y);
  input sleep_in;
  input mode0b;
  input mode1b;
  input a;
  output y;
  wire sleep;
  ogee__mmhead_2m mmhead (.SLEEP(sleep), .MODE0B(mode0b), .MODE1B(mode1b));
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__inv_1 inv (.A(a), .Y(y));
endmodule
