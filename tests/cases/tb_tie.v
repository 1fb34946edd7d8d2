// Testbench of the ogee__tiehi and ogee__tielo models
`timescale 1ns / 1ps

module tb_tie;
    wire HI, LO;
`ifdef USE_POWER_PINS
    wire VPWR = 1'b1;
    wire VGND = 1'b0;

    ogee__tiehi high (.HI(HI), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
    ogee__tielo low (.LO(LO), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
`else
    ogee__tiehi high (.HI(HI));
    ogee__tielo low (.LO(LO));
`endif

    // Print both levels once they settle
    initial begin
        #1 $display("state HI=%b LO=%b", HI, LO);
        $finish;
    end
endmodule
