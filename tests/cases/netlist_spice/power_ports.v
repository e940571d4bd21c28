module top (a,
    VSS,
    VDD,
    y);
 input a;
 inout VSS;
 inout VDD;
 output y;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__nand2_1 _1_ (.A(a),
    .B(VDD),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD),
    .Y(y));
endmodule
