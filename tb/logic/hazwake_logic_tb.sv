`timescale 1ns / 1ps

module hazwake_logic_tb;

    // times in ns, as the timescale
    localparam real PERIOD = 1000.0;
    localparam real SAMPLE_STEP = 10.0;
    localparam real OFF_TIME = 500.0e3;
    localparam real WAKE_LIMIT = 80.0e3;
    localparam real CAPLESS_READY_LIMIT = 25.0e3;
    localparam real SETTLE_WINDOW = 10.0e3;

    localparam real VIN = 1.8;
    localparam real R_LIGHT = 1.2e3;
    localparam real R_HEAVY = 60.0;
    localparam real I_OVERLOAD = 80.0e-3;
    localparam real IIN_LIMIT = 60.0e-3;
    localparam real BAND = 0.01;
    localparam real SETTLE_SPAN = 1.0e-3;
    localparam real V_DISCHARGED = 12.0e-3;
    localparam real C_ON_CHIP = 100.0e-12;

    localparam int SAMPLES = 40000;
    localparam real CAPLESS_GLITCH = 5.0e3;

    // checks
    localparam int DISCHARGED = 0;
    localparam int SETTLED = 1;
    localparam int READY_BAND = 2;
    localparam int READY_TIME = 3;
    localparam int RELEASE_PGOOD = 4;
    localparam int EN_FALL = 5;
    localparam int PGOOD_FALL = 6;
    localparam int IIN_PEAK = 7;
    localparam int FINAL_STATE = 8;
    localparam int RECORD = 9;
    localparam int PREMISE = 10;
    localparam int CAPLESS_READY_TIME = 11;
    localparam int CHECKS = 12;

    logic clk = 1'b0;
    logic en;
    logic capless;
    logic rel;
    logic ready;
    logic pgood;
    real vin;
    real vout;
    real iin;

    // one model for each output mode, EN to the one that the frame selects
    logic en_cout;
    logic en_capless;
    logic pgood_cout;
    logic pgood_capless;
    real vout_cout;
    real vout_capless;
    real iin_cout;
    real iin_capless;
    real iload_cout;
    real iload_capless;
    real r_load;
    real i_over;

    int failures = 0;
    int checks_made = 0;
    int violations [CHECKS];
    string frame_name;

    real t_en_rise;
    real t_en_fall;
    real t_pgood_rise;
    real t_pgood_fall;
    real t_ready_first;
    real t_ready_last;
    real t_rel_first;
    real iin_peak;

    bit recording;
    int count;
    real sample_time [SAMPLES];
    real sample_vout [SAMPLES];
    logic sample_ready [SAMPLES];
    logic sample_pgood [SAMPLES];

    hazwake_ldo_model dut (
        .vin(vin), .vref(0.4), .en(en_cout), .rel(rel), .iload(iload_cout),
        .vout(vout_cout), .iin(iin_cout), .pgood(pgood_cout)
    );

    // Capless mode with the on-chip load alone on the output. Its crossovers
    // are still the 1 uF mode's defaults (F_CROSS_0, F_CROSS_1, F_CROSS_20),
    // because the capless loop runs are not measured yet.
    hazwake_ldo_model #(.C_OUT(C_ON_CHIP), .CAPLESS(1'b1)) dut_capless (
        .vin(vin), .vref(0.4), .en(en_capless), .rel(rel), .iload(iload_capless),
        .vout(vout_capless), .iin(iin_capless), .pgood(pgood_capless)
    );

    hazwake_seq seq (.clk(clk), .en(en), .pgood(pgood), .capless(capless), .rel(rel), .ready(ready));

    // The clock and every stimulus run 5 ns off the model's 10 ns steps, so
    // no flop samples pgood in the step that changes it, whatever order the
    // simulator picks for events of one time.
    initial begin
        #(PERIOD / 2 + 5.0);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(en, capless) begin
        en_cout = en && !capless;
        en_capless = en && capless;
    end
    always @(capless, vout_cout, vout_capless, iin_cout, iin_capless, pgood_cout, pgood_capless) begin
        vout = capless ? vout_capless : vout_cout;
        iin = capless ? iin_capless : iin_cout;
        pgood = capless ? pgood_capless : pgood_cout;
    end
    always @(vout_cout, r_load, i_over) iload_cout = vout_cout / r_load + i_over;
    always @(vout_capless, r_load, i_over) iload_capless = vout_capless / r_load + i_over;

    function automatic string check_name(input int check);
        case (check)
            DISCHARGED: return "VOUT discharged at EN rising";
            SETTLED: return "VOUT settled before EN falling";
            READY_BAND: return "READY only with VOUT within 1%";
            READY_TIME: return "READY within 80 us of EN rising";
            RELEASE_PGOOD: return "rel after two clocks of pgood";
            EN_FALL: return "rel and READY low one clock after EN falling";
            PGOOD_FALL: return "READY low three clocks after pgood falling";
            IIN_PEAK: return "VIN current under 60 mA";
            FINAL_STATE: return "rel and READY high before EN falling";
            RECORD: return "waveform record";
            PREMISE: return "frame's stimulus took effect";
            CAPLESS_READY_TIME: return "READY within 25 us of EN rising";
            default: return "unknown check";
        endcase
    endfunction

    task automatic violate(input int check, input real at, input string detail);
        if (violations[check] == 0)
            $display("FAIL %s: %s at %.3f us: %s", frame_name, check_name(check), at / 1.0e3, detail);
        violations[check]++;
    endtask

    // edge times
    always @(posedge en) begin
        t_en_rise = $realtime;
        t_ready_first = -1.0;
        t_ready_last = -1.0;
        t_rel_first = -1.0;
    end
    always @(negedge en) t_en_fall = $realtime;
    always @(posedge pgood) t_pgood_rise = $realtime;
    always @(negedge pgood) t_pgood_fall = $realtime;
    always @(posedge ready) begin
        if (t_ready_first < 0.0) t_ready_first = $realtime;
        t_ready_last = $realtime;
    end

    always @(posedge rel) begin
        if (t_rel_first < 0.0) t_rel_first = $realtime;
        if (pgood !== 1'b1 || $realtime - t_pgood_rise < 2.0 * PERIOD)
            violate(RELEASE_PGOOD, $realtime, $sformatf("pgood %b, high for %.0f ns", pgood,
                $realtime - t_pgood_rise));
    end

    // samples 2 ns after each model step
    initial begin
        #2.0;
        forever begin
            if (iin > iin_peak) iin_peak = iin;
            if (en === 1'b0 && $realtime - t_en_fall >= PERIOD && (rel !== 1'b0 || ready !== 1'b0))
                violate(EN_FALL, $realtime, $sformatf("rel %b, READY %b", rel, ready));
            if (ready !== 1'b0 && pgood !== 1'b1 && $realtime - t_pgood_fall > 3.0 * PERIOD)
                violate(PGOOD_FALL, $realtime, $sformatf("READY %b, pgood %b since %.3f us", ready, pgood,
                    t_pgood_fall / 1.0e3));
            if (recording) begin
                if (count < SAMPLES) begin
                    sample_time[count] = $realtime;
                    sample_vout[count] = vout;
                    sample_ready[count] = ready;
                    sample_pgood[count] = pgood;
                    count++;
                end else begin
                    violate(RECORD, $realtime, "record full");
                end
            end
            #SAMPLE_STEP;
        end
    end

    // Settled value: mean of the last 10 us before EN falls, which must move
    // less than 1 mV.
    task automatic settle(output real level);
        int first;
        real low;
        real high;
        real sum;
        first = count - $rtoi(SETTLE_WINDOW / SAMPLE_STEP);
        level = 0.0;
        if (first < 0) begin
            violate(RECORD, $realtime, $sformatf("%0d samples", count));
            return;
        end
        low = sample_vout[first];
        high = low;
        sum = 0.0;
        for (int k = first; k < count; k++) begin
            sum += sample_vout[k];
            if (sample_vout[k] < low) low = sample_vout[k];
            if (sample_vout[k] > high) high = sample_vout[k];
        end
        level = sum / (count - first);
        if (high - low >= SETTLE_SPAN)
            violate(SETTLED, $realtime, $sformatf("%.2f mV over the last 10 us", (high - low) * 1.0e3));
    endtask

    // READY may be high with VOUT out of the band only when it was already
    // high as VOUT left the band, and then only while pgood stays high (the
    // comparator trips below the band) and for three clocks after pgood
    // falls (two synchroniser stages and the ready flop).
    task automatic scan_band(input real level);
        bit in_band;
        bit was_in_band;
        bit dip_with_ready;
        real t_fall;
        int excused;
        excused = 0;
        was_in_band = 1'b0;
        dip_with_ready = 1'b0;
        t_fall = -1.0e12;
        for (int k = 0; k < count; k++) begin
            in_band = (sample_vout[k] - level <= BAND * level) && (level - sample_vout[k] <= BAND * level);
            if (k > 0 && sample_pgood[k - 1] === 1'b1 && sample_pgood[k] !== 1'b1) t_fall = sample_time[k];
            if (!in_band && was_in_band) dip_with_ready = sample_ready[k - 1] === 1'b1;
            if (sample_ready[k] !== 1'b1) dip_with_ready = 1'b0;
            if (!in_band && sample_ready[k] !== 1'b0) begin
                if (dip_with_ready && (sample_pgood[k] === 1'b1
                        || sample_time[k] - t_fall <= 3.0 * PERIOD))
                    excused++;
                else
                    violate(READY_BAND, sample_time[k], $sformatf("READY %b with VOUT %.4f V against %.4f V",
                        sample_ready[k], sample_vout[k], level));
            end
            was_in_band = in_band;
        end
        if (excused > 0)
            $display("  %s: READY high with VOUT out of the band in %0d samples after a dip, within the %s",
                frame_name, excused, "allowance");
    endtask

    task automatic tally();
        for (int check = 0; check < CHECKS; check++) begin
            checks_made++;
            if (violations[check] > 0) begin
                failures++;
                $display("  %s: %s failed in %0d samples or events", frame_name, check_name(check),
                    violations[check]);
            end
            violations[check] = 0;
        end
    endtask

    // longest stretch of pgood low after it first rose, and READY's falls
    task automatic scan_pgood(output real longest_low, output int ready_falls);
        bit risen;
        real t_low;
        risen = 1'b0;
        t_low = 0.0;
        longest_low = 0.0;
        ready_falls = 0;
        for (int k = 1; k < count; k++) begin
            if (sample_pgood[k] === 1'b1 && sample_pgood[k - 1] !== 1'b1) begin
                if (risen && sample_time[k] - t_low > longest_low) longest_low = sample_time[k] - t_low;
                risen = 1'b1;
            end
            if (sample_pgood[k] !== 1'b1 && sample_pgood[k - 1] === 1'b1) t_low = sample_time[k];
            if (sample_ready[k] === 1'b0 && sample_ready[k - 1] === 1'b1) ready_falls++;
        end
    endtask

    // One frame: EN rises offset ns after a clock edge, stays high for
    // on_time with the events that the arguments select, then is low for
    // OFF_TIME while VOUT discharges.
    task automatic frame(input string name, input real load, input real offset, input real glitch_at,
            input real glitch_length, input bit vin_late, input bit overload, input real on_time);
        real level;
        real v_glitch;
        logic pgood_vin;
        real longest_low;
        int ready_falls;
        bit timed;
        frame_name = name;
        r_load = load;
        i_over = 0.0;
        vin = vin_late ? 0.0 : VIN;
        iin_peak = 0.0;
        v_glitch = 0.0;
        pgood_vin = 1'bx;

        @(posedge clk);
        #offset;
        if (!(vout < V_DISCHARGED)) violate(DISCHARGED, $realtime, $sformatf("VOUT %.4f V", vout));
        count = 0;
        recording = 1'b1;
        en = 1'b1;

        fork
            if (glitch_at > 0.0) begin
                #glitch_at;
                v_glitch = vout;
                en = 1'b0;
                #glitch_length en = 1'b1;
            end
            if (vin_late) begin
                #100.0e3;
                pgood_vin = pgood;
                for (int step = 1; step <= 1000; step++) begin
                    #10.0 vin = VIN * step / 1000.0;
                end
            end
            if (overload) begin
                #120.0e3 i_over = I_OVERLOAD;
                #20.0e3 i_over = 0.0;
            end
            #on_time;
        join

        settle(level);
        scan_band(level);
        scan_pgood(longest_low, ready_falls);

        // the wake-up rows are specified at 1 mA with VIN there from EN rising
        timed = load == R_LIGHT && !vin_late;
        if (timed && t_ready_first < 0.0)
            violate(capless ? CAPLESS_READY_TIME : READY_TIME, $realtime, "READY did not rise");
        else if (timed && t_ready_first - t_en_rise > (capless ? CAPLESS_READY_LIMIT : WAKE_LIMIT))
            violate(capless ? CAPLESS_READY_TIME : READY_TIME, t_ready_first,
                $sformatf("%.3f us after EN rising", (t_ready_first - t_en_rise) / 1.0e3));
        if (rel !== 1'b1 || ready !== 1'b1)
            violate(FINAL_STATE, $realtime, $sformatf("rel %b, READY %b", rel, ready));

        // stimulus: EN low in the ramp, pgood low when VIN starts, pgood lost for some clocks
        if (glitch_at > 0.0 && !(v_glitch > V_DISCHARGED && v_glitch < (1.0 - BAND) * level))
            violate(PREMISE, $realtime, $sformatf("VOUT %.4f V as EN fell", v_glitch));
        if (vin_late && pgood_vin !== 1'b0)
            violate(PREMISE, $realtime, $sformatf("pgood %b as VIN started", pgood_vin));
        if (overload && !(longest_low >= 3.0 * PERIOD))
            violate(PREMISE, $realtime, $sformatf("pgood low for %.3f us", longest_low / 1.0e3));

        $display("frame %s: VOUT settled at %.4f V", name, level);
        $display("frame %s: rel at %.3f us, READY at %.3f us and last at %.3f us after the last EN rise", name,
            t_rel_first < 0.0 ? -1.0 : (t_rel_first - t_en_rise) / 1.0e3,
            t_ready_first < 0.0 ? -1.0 : (t_ready_first - t_en_rise) / 1.0e3,
            t_ready_last < 0.0 ? -1.0 : (t_ready_last - t_en_rise) / 1.0e3);
        if (!timed) $display("frame %s: READY time not held to a limit", name);
        if (glitch_at > 0.0) $display("frame %s: VOUT %.4f V as EN fell in the ramp", name, v_glitch);
        if (overload)
            $display("frame %s: pgood low for %.3f us, READY fell %0d times", name, longest_low / 1.0e3,
                ready_falls);

        recording = 1'b0;
        en = 1'b0;
        #OFF_TIME;

        if (!(iin_peak < IIN_LIMIT)) violate(IIN_PEAK, $realtime, $sformatf("%.3f mA", iin_peak * 1.0e3));
        $display("frame %s: VIN current peak %.3f mA", name, iin_peak * 1.0e3);
        tally();
    endtask

    initial begin
        for (int check = 0; check < CHECKS; check++) violations[check] = 0;
        t_en_rise = 0.0;
        t_en_fall = 0.0;
        t_pgood_rise = 0.0;
        t_pgood_fall = 0.0;
        t_ready_first = -1.0;
        t_ready_last = -1.0;
        t_rel_first = -1.0;
        recording = 1'b0;
        count = 0;
        r_load = R_LIGHT;
        i_over = 0.0;
        vin = VIN;
        en = 1'b0;
        capless = 1'b0;

        // name, load, EN after an edge, EN low at and for, VIN late, overload, EN high for
        frame("normal", R_LIGHT, 750.0, 0.0, 0.0, 1'b0, 1'b0, 160.0e3);
        // EN low across one clock edge, then for five clocks
        frame("en_low_600ns", R_LIGHT, 750.0, 15.0e3, 600.0, 1'b0, 1'b0, 180.0e3);
        frame("en_low_5us", R_LIGHT, 750.0, 20.0e3, 5.0e3, 1'b0, 1'b0, 180.0e3);
        frame("vin_late", R_LIGHT, 750.0, 0.0, 0.0, 1'b1, 1'b0, 280.0e3);
        frame("load_20ma", R_HEAVY, 750.0, 0.0, 0.0, 1'b0, 1'b0, 200.0e3);
        frame("pgood_drop", R_LIGHT, 750.0, 0.0, 0.0, 1'b0, 1'b1, 260.0e3);
        frame("en_10ns_before_edge", R_LIGHT, 990.0, 0.0, 0.0, 1'b0, 1'b0, 160.0e3);
        frame("en_10ns_after_edge", R_LIGHT, 10.0, 0.0, 0.0, 1'b0, 1'b0, 160.0e3);

        // capless frames, the strap set while EN is low
        capless = 1'b1;
        frame("capless_normal", R_LIGHT, 750.0, 0.0, 0.0, 1'b0, 1'b0, 160.0e3);
        frame("capless_en_low_5us", R_LIGHT, 750.0, CAPLESS_GLITCH, 5.0e3, 1'b0, 1'b0, 180.0e3);
        frame("capless_vin_late", R_LIGHT, 750.0, 0.0, 0.0, 1'b1, 1'b0, 280.0e3);
        frame("capless_load_20ma", R_HEAVY, 750.0, 0.0, 0.0, 1'b0, 1'b0, 200.0e3);
        frame("capless_pgood_drop", R_LIGHT, 750.0, 0.0, 0.0, 1'b0, 1'b1, 260.0e3);
        capless = 1'b0;

        $display("checks made: %0d", checks_made);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
