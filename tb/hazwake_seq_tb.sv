`timescale 1ns / 1ps

module hazwake_seq_tb;

    localparam int RELEASE_COUNT = 72;
    localparam int QUALIFY_COUNT = 40;
    localparam int CAPLESS_RELEASE_COUNT = 16;
    localparam int CAPLESS_QUALIFY_COUNT = 8;
    localparam int HALF_PERIOD = 500;

    // edges from the first clk edge that sees en high
    localparam int RELEASE_EDGE = RELEASE_COUNT + 2;
    localparam int CAPLESS_RELEASE_EDGE = CAPLESS_RELEASE_COUNT + 2;
    localparam int READY_DELAY = 1;

    // edges from the first clk edge that sees pgood high
    localparam int QUALIFY_EDGE = QUALIFY_COUNT + 2;
    localparam int CAPLESS_QUALIFY_EDGE = CAPLESS_QUALIFY_COUNT + 2;
    localparam int PGOOD_RELEASE_EDGE = 3;

    logic clk;
    logic en;
    logic pgood;
    logic capless;
    logic rel;
    logic ready;

    int failures = 0;
    int unknown_outputs = 0;

    hazwake_seq dut (
        .clk(clk),
        .en(en),
        .pgood(pgood),
        .capless(capless),
        .rel(rel),
        .ready(ready)
    );

    task automatic check(input logic got, input logic want, input string what);
        if (got !== want) begin
            failures++;
            $display("FAIL %0t: %s is %b, expected %b", $time, what, got, want);
        end
    endtask

    task automatic check_known(input string where);
        // Icarus 13 reports $isunknown of a concatenation as true, so test each
        if ($isunknown(rel) || $isunknown(ready)) begin
            unknown_outputs++;
            $display("FAIL %0t: unknown output after %s (rel %b, ready %b)", $time, where, rel, ready);
        end
        check(rel, 1'b0, {"rel after ", where});
        check(ready, 1'b0, {"ready after ", where});
    endtask

    // one clock from a low phase: rising edge, then back low
    task automatic cycle();
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) cycle();
    endtask

    // The first edge that sees en high must be the next one.
    task automatic expect_rel_at(input int edge_number, input string what);
        for (int i = 1; i <= edge_number; i++) begin
            cycle();
            check(rel, i >= edge_number, $sformatf("rel after edge %0d, %s", i, what));
        end
    endtask

    task automatic expect_ready_at(input int edge_number, input string what);
        for (int i = 1; i <= edge_number; i++) begin
            cycle();
            check(ready, i >= edge_number, $sformatf("ready after edge %0d, %s", i, what));
        end
    endtask

    task automatic disable_now(input string where);
        en = 1'b0;
        #1;
        check_known(where);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        clk = 1'b0;
        pgood = 1'b0;
        capless = 1'b0;

        // reset from the first instant
        #1 en = 1'b0;
        #1 check_known("initial reset");
        pgood = 1'b1;
        cycles(200);
        check(rel, 1'b0, "rel held in reset with the clock running");
        check(ready, 1'b0, "ready held in reset with the clock running");

        // pgood before the count: release at the count, ready one edge later
        en = 1'b1;
        expect_rel_at(RELEASE_EDGE, "first wake");
        check(ready, 1'b0, "ready together with rel");
        expect_ready_at(READY_DELAY, "one edge after rel");
        cycles(20);
        check(rel, 1'b1, "rel stays high");
        check(ready, 1'b1, "ready stays high");

        // pgood drop clears ready on the edge where pgood_stable falls
        pgood = 1'b0;
        cycle();
        check(ready, 1'b1, "ready one edge after the pgood drop");
        cycle();
        check(ready, 1'b0, "ready two edges after the pgood drop");
        check(rel, 1'b1, "rel kept through the pgood drop");

        // requalification after the drop
        pgood = 1'b1;
        expect_ready_at(QUALIFY_EDGE, "requalified");

        // a one-cycle pgood drop restarts qualification
        pgood = 1'b0;
        cycle();
        pgood = 1'b1;
        cycle();
        check(ready, 1'b0, "ready after a one-cycle pgood drop");
        expect_ready_at(QUALIFY_EDGE - 1, "after a one-cycle pgood drop");

        // a drop during qualification restarts the count
        pgood = 1'b0;
        cycles(3);
        pgood = 1'b1;
        cycles(QUALIFY_EDGE - 10);
        pgood = 1'b0;
        cycle();
        pgood = 1'b1;
        expect_ready_at(QUALIFY_EDGE, "restarted qualification");

        // en falling between edges clears both outputs at once
        #(HALF_PERIOD / 2);
        disable_now("en falling with ready high");
        #(HALF_PERIOD / 2);
        cycles(5);

        // VIN late: release waits for pgood after the count
        pgood = 1'b0;
        en = 1'b1;
        cycles(RELEASE_EDGE + 30);
        check(rel, 1'b0, "rel with pgood low after the count");
        check(ready, 1'b0, "ready with pgood low after the count");
        pgood = 1'b1;
        expect_rel_at(PGOOD_RELEASE_EDGE, "pgood after the count");
        check(ready, 1'b0, "ready together with a late rel");
        expect_ready_at(QUALIFY_EDGE - PGOOD_RELEASE_EDGE, "pgood after the count");
        disable_now("pgood after the count");
        cycles(3);

        // pgood during the count but too late to qualify by the release
        pgood = 1'b0;
        en = 1'b1;
        cycles(50);
        pgood = 1'b1;
        expect_rel_at(RELEASE_EDGE - 50, "pgood during the count");
        expect_ready_at(QUALIFY_EDGE - (RELEASE_EDGE - 50), "pgood during the count");
        disable_now("pgood during the count");
        cycles(3);

        // pgood lost before the count, back after it
        en = 1'b1;
        cycles(60);
        pgood = 1'b0;
        cycles(RELEASE_EDGE);
        check(rel, 1'b0, "rel with pgood lost before the count");
        pgood = 1'b1;
        expect_rel_at(PGOOD_RELEASE_EDGE, "pgood back after the count");
        expect_ready_at(QUALIFY_EDGE - PGOOD_RELEASE_EDGE, "pgood back after the count");

        // pgood dropping after ready keeps rel and clears ready
        pgood = 1'b0;
        cycles(2);
        check(ready, 1'b0, "ready after pgood dropped");
        cycles(100);
        check(rel, 1'b1, "rel long after pgood dropped");
        check(ready, 1'b0, "ready long after pgood dropped");
        pgood = 1'b1;
        expect_ready_at(QUALIFY_EDGE, "pgood back after a drop");

        // en low for one clock mid-count restarts from reset
        disable_now("wake-up of ready");
        cycles(3);
        en = 1'b1;
        cycles(40);
        #(HALF_PERIOD / 2) en = 1'b0;
        #1 check_known("en low for one clock mid-count");
        #(HALF_PERIOD / 2 - 1);
        cycle();
        #(HALF_PERIOD / 2) en = 1'b1;
        #(HALF_PERIOD / 2);
        expect_rel_at(RELEASE_EDGE, "after en low for one clock mid-count");
        expect_ready_at(READY_DELAY, "after en low for one clock mid-count");
        disable_now("en low for one clock mid-count");
        cycles(3);

        // en low for less than a clock mid-count, between two edges
        en = 1'b1;
        cycles(40);
        #200 en = 1'b0;
        #1 check_known("en low for 100 ns mid-count");
        #99 en = 1'b1;
        #200;
        expect_rel_at(RELEASE_EDGE, "after en low for 100 ns mid-count");
        expect_ready_at(READY_DELAY, "after en low for 100 ns mid-count");

        // en falling mid-count restarts the count
        disable_now("wake-up of ready");
        cycles(3);
        en = 1'b1;
        cycles(40);
        #(HALF_PERIOD / 3);
        disable_now("en falling mid-count");
        #(HALF_PERIOD - HALF_PERIOD / 3);
        cycles(2);
        en = 1'b1;
        expect_rel_at(RELEASE_EDGE, "after an en drop mid-count");
        expect_ready_at(READY_DELAY, "after an en drop mid-count");

        // en low pulse shorter than a clock, between two edges
        #200 en = 1'b0;
        #1 check_known("short en low pulse");
        #100 en = 1'b1;
        #199;
        expect_rel_at(RELEASE_EDGE, "after a short en low pulse");
        expect_ready_at(READY_DELAY, "after a short en low pulse");

        // en low pulse shorter than a clock, across an edge
        #400 en = 1'b0;
        #1 check_known("en low pulse across an edge");
        #99 clk = 1'b1;
        #100 en = 1'b1;
        #400 clk = 1'b0;
        expect_rel_at(RELEASE_EDGE, "after an en low pulse across an edge");

        // en high pulse shorter than a clock, across an edge
        disable_now("before an en high pulse");
        cycles(3);
        #400 en = 1'b1;
        #100 clk = 1'b1;
        #100 en = 1'b0;
        #1 check_known("en high pulse across an edge");
        #399 clk = 1'b0;
        cycles(RELEASE_EDGE + 10);
        check(rel, 1'b0, "rel after an en high pulse");
        check(ready, 1'b0, "ready after an en high pulse");

        // en rising 10 ns before an edge counts that edge
        #(HALF_PERIOD - 10) en = 1'b1;
        #10 clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
        check(rel, 1'b0, "rel after the edge 10 ns after en");
        expect_rel_at(RELEASE_EDGE - 1, "en 10 ns before an edge");
        disable_now("en 10 ns before an edge");
        cycles(3);

        // en rising 10 ns after an edge waits for the next one
        #HALF_PERIOD clk = 1'b1;
        #10 en = 1'b1;
        #(HALF_PERIOD - 10) clk = 1'b0;
        check(rel, 1'b0, "rel after the edge 10 ns before en");
        expect_rel_at(RELEASE_EDGE, "en 10 ns after an edge");
        disable_now("en 10 ns after an edge");
        cycles(3);

        // clock held low mid-count stops the count
        en = 1'b1;
        cycles(50);
        #200_000;
        check(rel, 1'b0, "rel with the clock held low");
        expect_rel_at(RELEASE_EDGE - 50, "after the clock resumed");
        expect_ready_at(READY_DELAY, "after the clock resumed");

        // clock held high, then disable without a clock
        #HALF_PERIOD clk = 1'b1;
        #100_000;
        check(rel, 1'b1, "rel with the clock held high");
        check(ready, 1'b1, "ready with the clock held high");
        disable_now("en falling with the clock held high");
        #100_000;
        check_known("clock held high in reset");
        #HALF_PERIOD clk = 1'b0;
        cycles(5);
        check_known("clock resumed in reset");

        // capless mode, strap rising with en as the isolation passes it:
        // release after 16 counts, READY after 8 clocks of pgood
        pgood = 1'b1;
        en = 1'b1;
        capless = 1'b1;
        expect_rel_at(CAPLESS_RELEASE_EDGE, "capless wake");
        expect_ready_at(READY_DELAY, "capless, one edge after rel");
        pgood = 1'b0;
        cycles(2);
        check(ready, 1'b0, "capless, ready after a pgood drop");
        pgood = 1'b1;
        expect_ready_at(CAPLESS_QUALIFY_EDGE, "capless, requalified");

        // the strap falling mid-frame changes nothing
        capless = 1'b0;
        pgood = 1'b0;
        cycles(2);
        pgood = 1'b1;
        expect_ready_at(CAPLESS_QUALIFY_EDGE, "capless, strap low mid-frame");
        disable_now("capless frame");
        cycles(3);

        // capless mode with pgood after the count
        capless = 1'b1;
        pgood = 1'b0;
        en = 1'b1;
        cycles(CAPLESS_RELEASE_EDGE + 10);
        check(rel, 1'b0, "capless, rel with pgood low after the count");
        pgood = 1'b1;
        expect_rel_at(PGOOD_RELEASE_EDGE, "capless, pgood after the count");
        expect_ready_at(CAPLESS_QUALIFY_EDGE - PGOOD_RELEASE_EDGE, "capless, pgood after the count");
        disable_now("capless, pgood after the count");
        capless = 1'b0;
        cycles(3);

        // the strap sampled again after en low: a 1 uF frame, where the
        // strap rises once reset has let go
        en = 1'b1;
        cycles(2);
        capless = 1'b1;
        expect_rel_at(RELEASE_EDGE - 2, "strap high after reset let go");
        expect_ready_at(READY_DELAY, "strap high after reset let go");
        pgood = 1'b0;
        cycles(2);
        pgood = 1'b1;
        expect_ready_at(QUALIFY_EDGE, "strap high mid-frame, requalified");
        disable_now("strap high mid-frame");
        cycles(3);

        // The strap is taken on the edge that lets reset go: high just
        // before it selects the capless counts, low just before it the 1 uF
        // counts, whatever it was before.
        capless = 1'b0;
        en = 1'b1;
        cycle();
        capless = 1'b1;
        expect_rel_at(CAPLESS_RELEASE_EDGE - 1, "strap high before the edge that lets reset go");
        disable_now("strap high before the edge that lets reset go");
        cycles(3);
        en = 1'b1;
        cycle();
        capless = 1'b0;
        expect_rel_at(RELEASE_EDGE - 1, "strap low before the edge that lets reset go");
        disable_now("strap low before the edge that lets reset go");
        cycles(3);

        // en low for one clock in a capless count restarts it with the
        // strap as it is then
        capless = 1'b1;
        en = 1'b1;
        cycles(10);
        #(HALF_PERIOD / 2) en = 1'b0;
        #1 check_known("en low for one clock in a capless count");
        capless = 1'b0;
        #(HALF_PERIOD / 2 - 1);
        cycle();
        #(HALF_PERIOD / 2) en = 1'b1;
        #(HALF_PERIOD / 2);
        expect_rel_at(RELEASE_EDGE, "1 uF count after en low in a capless count");
        disable_now("after en low in a capless count");
        cycles(3);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "hazwake_seq_tb failed");
        $finish;
    end

    // Every test must reach the summary, so a hung bench is a failure.
    initial begin
        #5_000_000;
        $fatal(1, "hazwake_seq_tb timed out");
    end

endmodule
