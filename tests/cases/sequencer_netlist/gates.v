module standin (clk,
    en,
    out);
 input clk;
 input en;
 output [1:0] out;

 wire \count[0] ;
 wire tie;
 wire _1_;

 sky130_fd_sc_hd__conb_1 _5_ (.HI(tie));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(clk),
    .D(_1_),
    .RESET_B(tie),
    .Q(\count[0] ));
 sky130_fd_sc_hd__inv_1 _6_ (.A(\count[0] ),
    .Y(_1_));
 sky130_fd_sc_hd__and2_1 _7_ (.A(en),
    .B(\count[0] ),
    .X(out[0]));
 sky130_fd_sc_hd__nor2_1 _8_ (.A(en),
    .B(\count[0] ),
    .Y(out[1]));
endmodule
