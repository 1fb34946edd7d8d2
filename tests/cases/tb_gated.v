// Testbench of ogee__header_x4 driving the rail of an inverter, a buffer and a tie cell
`timescale 1ns / 1ps

module tb_gated;
    reg SLEEP, A;
    wire KAPWR = 1'b1;
    wire VGND = 1'b0;
    wire VPWR;
    wire Y, X, HI;
    integer step;

    ogee__header_x4 switch (.KAPWR(KAPWR), .SLEEP(SLEEP), .VGND(VGND), .VPWR(VPWR));
    ogee__inv_1 inverter (.A(A), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .Y(Y));
    ogee__buf_2 buffer (.A(A), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR), .X(X));
    ogee__tiehi high (.HI(HI), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));

    // Step through SLEEP and A
    initial begin
        for (step = 0; step < 4; step = step + 1) begin
            {SLEEP, A} = step;
            #1 $display("state SLEEP=%b A=%b VPWR=%b inv_1=%b buf_2=%b tiehi=%b", SLEEP, A, VPWR, Y, X, HI);
        end
        $finish;
    end
endmodule
