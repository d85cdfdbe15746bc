module hazwake_seq (capless,
    clk,
    en,
    pgood,
    ready,
    rel);
 input capless;
 input clk;
 input en;
 input pgood;
 output ready;
 output rel;

 wire net1;
 wire net2;
 wire \count[0] ;

 sg13g2_dfrbpq_1 _10_ (.CLK(clk),
    .D(net1),
    .RESET_B(en),
    .Q(net2));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_buf_1 input1 (.A(pgood),
    .X(net1));
 sg13g2_decap_4 FILLER_0_4 ();
 sg13g2_buf_1 output2 (.A(net2),
    .X(rel));
 sg13g2_inv_1 _11_ (.A(capless),
    .Y(\count[0] ));
 sg13g2_buf_1 output3 (.A(\count[0] ),
    .X(ready));
endmodule
