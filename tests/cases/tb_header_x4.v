// Testbench of the ogee__header_x4 model with power pins
`timescale 1ns / 1ps

module tb_header_x4;
    reg KAPWR, SLEEP;
    wire VGND = 1'b0;
    wire VPWR;
    integer step;

    ogee__header_x4 dut (.KAPWR(KAPWR), .SLEEP(SLEEP), .VGND(VGND), .VPWR(VPWR));

    // Step through every SLEEP and KAPWR level
    initial begin
        for (step = 0; step < 4; step = step + 1) begin
            {SLEEP, KAPWR} = step;
            #1 $display("state SLEEP=%b KAPWR=%b VPWR=%b", SLEEP, KAPWR, VPWR);
        end
        $finish;
    end
endmodule
