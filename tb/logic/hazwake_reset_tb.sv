`timescale 1ns / 1ps

// Runs on the RTL and on the synthesised gate netlist, which has no
// parameters, so the sequencer is instantiated with its defaults.
module hazwake_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam real SAMPLE_STEP = 10.0;
    localparam real VIN = 1.8;
    localparam real R_LOAD = 1.2e3;

    logic clk = 1'b0;
    logic en;
    logic capless;
    logic rel;
    logic ready;
    logic pgood;
    real vout;
    real iin;
    real iload;

    int samples = 0;
    int unknown_outputs = 0;
    int ready_rises = 0;

    hazwake_ldo_model dut (
        .vin(VIN), .vref(0.4), .en(en), .rel(rel), .iload(iload),
        .vout(vout), .iin(iin), .pgood(pgood)
    );

    hazwake_seq seq (.clk(clk), .en(en), .pgood(pgood), .capless(capless), .rel(rel),
        .ready(ready));

    // clock and EN 5 ns off the model's 10 ns steps
    initial begin
        #(PERIOD / 2 + 5.0);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(vout) iload = vout / R_LOAD;
    always @(posedge ready) ready_rises++;

    // The first sample is 2 ns after power-up, and every 10 ns after, a
    // fixed count that covers the whole run.
    initial begin
        #2.0;
        repeat (25_000) begin
            samples++;
            if (rel !== 1'b0 && rel !== 1'b1) begin
                if (unknown_outputs < 10) $display("FAIL %.3f us: rel is %b", $realtime / 1.0e3, rel);
                unknown_outputs++;
            end
            if (ready !== 1'b0 && ready !== 1'b1) begin
                if (unknown_outputs < 10) $display("FAIL %.3f us: READY is %b", $realtime / 1.0e3, ready);
                unknown_outputs++;
            end
            #SAMPLE_STEP;
        end
        $display("samples taken: %0d, READY rose %0d times", samples, ready_rises);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // EN goes low 1 ns after power-up rather than at time 0, where the flops
    // might not yet wait for its edge; then a wake-up to READY and a restart
    // with the capless strap set while EN is low.
    initial begin
        iload = 0.0;
        capless = 1'b0;
        #1 en = 1'b0;
        #20_254 en = 1'b1;
        #140_000 en = 1'b0;
        #5_000 capless = 1'b1;
        #5_000 en = 1'b1;
        #10_000 en = 1'b0;
    end

endmodule
