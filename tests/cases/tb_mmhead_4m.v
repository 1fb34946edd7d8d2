// Testbench of the ogee__mmhead_4m model with power pins
`timescale 1ns / 1ps

module tb_mmhead_4m;
    reg KAPWR, SLEEP, MODE0B, MODE1B, MODE2B, MODE3B;
    wire VGND = 1'b0;
    wire VPWR;
    integer step;

    ogee__mmhead_4m dut (.KAPWR(KAPWR), .MODE0B(MODE0B), .MODE1B(MODE1B), .MODE2B(MODE2B), .MODE3B(MODE3B),
                         .SLEEP(SLEEP), .VGND(VGND), .VPWR(VPWR));

    // Step through every input level
    initial begin
        for (step = 0; step < 64; step = step + 1) begin
            {SLEEP, MODE0B, MODE1B, MODE2B, MODE3B, KAPWR} = step;
            #1 $display("state SLEEP=%b MODE0B=%b MODE1B=%b MODE2B=%b MODE3B=%b KAPWR=%b VPWR=%b",
                        SLEEP, MODE0B, MODE1B, MODE2B, MODE3B, KAPWR, VPWR);
        end
        $finish;
    end
endmodule
