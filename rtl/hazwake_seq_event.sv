// Shell of the routed netlist for the event view. OpenROAD writes the ports
// of hazwake_seq in alphabetical order, and d_cosim maps its vectors in the
// order of the top module, so the shell puts them back in the RTL order.
module hazwake_seq_event (
    input  wire clk,
    input  wire en,
    input  wire pgood,
    input  wire capless,
    output wire rel,
    output wire ready
);

    hazwake_seq routed (
        .clk(clk),
        .en(en),
        .pgood(pgood),
        .capless(capless),
        .rel(rel),
        .ready(ready)
    );

endmodule
