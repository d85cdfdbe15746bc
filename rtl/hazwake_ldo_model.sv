`timescale 1ns / 1ps

// Real-number model of the hazwake_ldo analog core, without the sequencer.
// Voltages in V, currents in A, times in s. The defaults are the typical
// corner's figures from the model bench; the bench sets every parameter at
// its corner from block runs of the transistor netlist.
module hazwake_ldo_model #(
    parameter real T_ENABLE = 2.34e-6,    // EN to an equivalent step of the pass current
    parameter real I_INRUSH = 35.4e-3,    // pass current limit at the inrush level
    parameter real G_INRUSH = 1.25e-3,    // bleed, divider and limit droop at the inrush level
    parameter real I_LIMIT = 51.0e-3,     // pass current limit at the normal level
    parameter real TAU_HANDOVER = 0.42e-6,// decay of the pass current from the limit past the target
    parameter real R_ON = 7.12,           // drawn pass array, fully on
    parameter real V_REG = 1.2012,        // output at no load on the load line
    parameter real R_OUT = 0.149,         // load regulation
    parameter real F_CROSS_0 = 1.89e3,    // loop crossover with the divider alone
    parameter real F_CROSS_1 = 63.7e3,    // at 1 mA
    parameter real F_CROSS_20 = 937.0e3,  // at 20 mA
    parameter real PM_0 = 73.5,           // phase margins at the same loads, in degrees
    parameter real PM_1 = 79.8,
    parameter real PM_20 = 68.6,
    parameter real R_DIVIDER = 127.0e3,
    parameter real R_DISCHARGE = 86.0,
    parameter real C_OUT = 1.0e-6,
    parameter real V_START = 1.2,         // VIN below which the bias does not start
    parameter real V_PGOOD = 1.08,        // output-good threshold, rising
    parameter real V_PGOOD_HYST = 0.015,  // at the output, 2.7 times the comparator's
    parameter real I_QUIESCENT = 20.0e-6,
    parameter real V_REF = 0.4,           // reference at which V_REG was taken
    parameter real STEP = 10.0e-9,
    parameter bit CAPLESS = 1'b0          // on-chip load only, C_OUT set to it
) (
    input  real  vin,
    input  real  vref,
    input  logic en,
    input  logic rel,
    input  real  iload,
    output real  vout,
    output real  iin,
    output logic pgood
);

    localparam real PI = 3.14159265358979;
    localparam real I_DIVIDER_0 = V_REG / R_DIVIDER;

    real t_on;
    logic powered;
    logic enabled;
    real i_out;
    real i_limit;
    real i_regulate;
    real i_dropout;
    real i_pass;
    real i_sink;
    real v_target;
    real tau;
    real i_loop;
    real i_handover;
    real i_cross;
    real t_cross;
    real rate;
    real v_next;
    logic limited;
    logic handing;

    initial begin
        vout = 0.0;
        iin = 0.0;
        pgood = 1'b0;
        t_on = 0.0;
        powered = 1'b0;
        i_pass = 0.0;
        i_loop = 0.0;
        limited = 1'b0;
        handing = 1'b0;
    end

    // Loop figures against the pass current, on a log scale of current
    // between the three loads of the loop runs: the crossover, and the phase
    // margin, which places the gate pole beyond it.
    function automatic real between(input real current, input real at_0, input real at_1,
                                    input real at_20, input logic logarithmic);
        real i0, i1, i20, x, low, high;
        i0 = I_DIVIDER_0;
        i1 = 1.0e-3 + I_DIVIDER_0;
        i20 = 20.0e-3 + I_DIVIDER_0;
        if (current <= i0) return at_0;
        if (current >= i20) return at_20;
        if (current < i1) begin
            x = $ln(current / i0) / $ln(i1 / i0);
            low = at_0;
            high = at_1;
        end else begin
            x = $ln(current / i1) / $ln(i20 / i1);
            low = at_1;
            high = at_20;
        end
        if (logarithmic) return low * $exp(x * $ln(high / low));
        return low + x * (high - low);
    endfunction

    function automatic real crossover(input real current);
        return between(current, F_CROSS_0, F_CROSS_1, F_CROSS_20, 1'b1);
    endfunction

    function automatic real gate_tau(input real current);
        real margin;
        margin = between(current, PM_0, PM_1, PM_20, 1'b0);
        if (margin > 89.0) margin = 89.0;
        return $tan((90.0 - margin) * PI / 180.0) / (2.0 * PI * crossover(current));
    endfunction

    // bias start, counted from EN with VIN present
    always #(STEP * 1.0e9) begin
        powered = en && vin >= V_START;
        if (!powered) t_on = $realtime * 1.0e-9;
        enabled = powered && ($realtime * 1.0e-9 - t_on >= T_ENABLE);

        // current that the output draws besides the capacitor
        if (!en) i_sink = vout / R_DIVIDER + vout / R_DISCHARGE;
        else if (!rel) i_sink = vout * G_INRUSH;
        else i_sink = vout / R_DIVIDER;
        i_out = iload + i_sink;

        // First-order settling onto the load line at the crossover, and the
        // gate pole that the phase margin places beyond it. Both follow the
        // pass current, because the adaptive bias does, and a rising current
        // takes the pole of the current that it heads for.
        v_target = (vref / V_REF) * V_REG - R_OUT * i_out;
        i_regulate = i_out + C_OUT * 2.0 * PI * crossover(i_pass) * (v_target - vout);

        // current limit and dropout act on the pass at once
        i_limit = rel ? I_LIMIT : I_INRUSH;
        i_dropout = (vin - vout) / R_ON;

        // In the capless mode the dominant pole is inside the loop, so VOUT
        // itself settles at the crossover, and the pass supplies the load
        // and the charge of C_OUT. The 1 uF mode's regulation term scales
        // with C_OUT and would leave a resistive load on 100 pF unregulated.
        if (CAPLESS) begin
            rate = STEP * 2.0 * PI * crossover(i_pass);
            if (rate > 1.0) rate = 1.0;
            v_next = vout + rate * (v_target - vout);
            i_loop = i_out + C_OUT * (v_next - vout) / STEP;
            if (i_loop > i_limit) i_loop = i_limit;
            if (i_loop > i_dropout) i_loop = i_dropout;
            if (i_loop < 0.0 || !enabled) i_loop = 0.0;
            i_regulate = i_loop;
        end

        if (i_regulate > i_limit) i_regulate = i_limit;
        if (i_regulate < 0.0) i_regulate = 0.0;
        tau = gate_tau(i_regulate > i_loop ? i_regulate : i_loop);
        if (CAPLESS) i_loop = i_regulate;
        else if (tau > STEP) i_loop = i_loop + STEP * (i_regulate - i_loop) / tau;
        else i_loop = i_regulate;
        if (i_loop > i_limit) i_loop = i_limit;
        if (i_loop > i_dropout) i_loop = i_dropout;
        if (i_loop < 0.0 || !enabled) i_loop = 0.0;

        // Handover: once at the limit, the amplifier stays out of control
        // until VOUT passes its target, and the pass current then decays
        // from the limit as the amplifier recovers.
        if (!enabled || CAPLESS) limited = 1'b0;
        else if (i_loop >= i_limit * 0.999) limited = 1'b1;
        if (limited && vout >= v_target) begin
            limited = 1'b0;
            handing = 1'b1;
            t_cross = $realtime * 1.0e-9;
            i_cross = i_limit;
        end
        i_handover = 0.0;
        if (limited) i_handover = i_limit;
        else if (handing && enabled && TAU_HANDOVER > 0.0)
            i_handover = i_cross * $exp(-($realtime * 1.0e-9 - t_cross) / TAU_HANDOVER);
        if (handing && i_handover < 1.0e-3 * i_cross) handing = 1'b0;
        if (i_handover > i_dropout) i_handover = i_dropout;
        i_pass = i_handover > i_loop ? i_handover : i_loop;

        vout = vout + STEP * (i_pass - i_out) / C_OUT;
        if (vout < 0.0) vout = 0.0;
        iin = i_pass + (powered ? I_QUIESCENT : 0.0);

        // comparator with hysteresis, gated by EN
        if (!enabled) pgood = 1'b0;
        else if (vout >= V_PGOOD) pgood = 1'b1;
        else if (vout < V_PGOOD - V_PGOOD_HYST) pgood = 1'b0;
    end

endmodule
