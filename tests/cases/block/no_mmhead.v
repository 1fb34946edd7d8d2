// Test case: the minimal block with no mmhead_2m; the netlist check notes the missing row cell
module min_block (sleep_in, a, y);
  input sleep_in;
  input a;
  output y;
  wire sleep;
  ogee__aobuf_4 sleep_buf (.A(sleep_in), .X(sleep));
  ogee__header_x4 header (.SLEEP(sleep));
  ogee__inv_1 inv (.A(a), .Y(y));
endmodule
