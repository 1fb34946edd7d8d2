// Testbench of the logic, tie and always-on models over their supply levels
`timescale 1ns / 1ps

module tb_supply;
    reg A, KAPWR, VPWR, VPB, VGND, VNB;
    wire inv_Y, buf_X, aobuf_X, HI, LO;
    integer step, digit, rest;
    reg [4:0] supply;

    ogee__inv_1 inverter (.A(A), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Y(inv_Y));
    ogee__buf_2 buffer (.A(A), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .X(buf_X));
    ogee__aobuf_4 always_on (.A(A), .KAPWR(KAPWR), .VGND(VGND), .VPWR(VPWR), .X(aobuf_X));
    ogee__tiehi high (.HI(HI), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR));
    ogee__tielo low (.LO(LO), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR));

    // Step each supply pin through 0, 1, z and x, with A at 0 and at 1
    initial begin
        for (step = 0; step < 2 * 4 ** 5; step = step + 1) begin
            A = step % 2;
            rest = step / 2;
            for (digit = 0; digit < 5; digit = digit + 1) begin
                case (rest % 4)
                    0: supply[digit] = 1'b0;
                    1: supply[digit] = 1'b1;
                    2: supply[digit] = 1'bz;
                    default: supply[digit] = 1'bx;
                endcase
                rest = rest / 4;
            end
            {KAPWR, VPWR, VPB, VGND, VNB} = supply;
            #1 $display("state A=%b KAPWR=%b VPWR=%b VPB=%b VGND=%b VNB=%b inv_1=%b buf_2=%b aobuf_4=%b tiehi=%b tielo=%b",
                        A, KAPWR, VPWR, VPB, VGND, VNB, inv_Y, buf_X, aobuf_X, HI, LO);
        end
        $finish;
    end
endmodule
