// Testbench of the ogee__inv_1 model
`timescale 1ns / 1ps

module tb_inv_1;
    reg A;
    wire Y;
    realtime edge_time;

`ifdef USE_POWER_PINS
    wire VPWR = 1'b1;
    wire VGND = 1'b0;

    ogee__inv_1 dut (.A(A), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(Y));
`else
    ogee__inv_1 dut (.A(A), .Y(Y));
`endif

    initial begin
        // Settle with A low
        A = 1'b0;
        #10 $display("state A=%b Y=%b", A, Y);

        // Raise A and time the falling output
        edge_time = $realtime;
        A = 1'b1;
        @(Y) $display("fall %.4f", $realtime - edge_time);
        #10 $display("state A=%b Y=%b", A, Y);

        // Lower A and time the rising output
        edge_time = $realtime;
        A = 1'b0;
        @(Y) $display("rise %.4f", $realtime - edge_time);
        #10 $display("state A=%b Y=%b", A, Y);
        $finish;
    end
endmodule
