module divider (CLK,
    Q,
    RESET_B,
    VDD,
    VSS);
 input CLK;
 output Q;
 input RESET_B;
 inout VDD;
 inout VSS;

 wire \state[0] ;
 wire next;
 sg13g2_dfrbpq_1 \state[0]$_DFF_PP0_  (.RESET_B(RESET_B),
    .VSS(VSS),
    .VDD(VDD),
    .D(next),
    .Q(\state[0] ),
    .CLK(CLK));
 sg13g2_inv_1 _1_ (.A(\state[0] ),
    .Y(next),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_buf_1 output1 (.A(\state[0] ),
    .X(Q),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_buf_1 clkload0 (.A(CLK),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_fill_2 FILLER_0_0 (.VDD(VDD),
    .VSS(VSS));
endmodule
