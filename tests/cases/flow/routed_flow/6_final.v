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

 sg13g2_buf_1 output5 (.A(pgood),
    .X(ready));
endmodule
