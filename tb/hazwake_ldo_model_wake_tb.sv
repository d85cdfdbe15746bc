`timescale 1ns / 1ps

// wake-up of the model with the sequencer, as benches/wake.sp drives the macro
module hazwake_ldo_model_wake_tb #(
    parameter real T_ENABLE = 2.34e-6,
    parameter real I_INRUSH = 35.4e-3,
    parameter real G_INRUSH = 1.25e-3,
    parameter real I_LIMIT = 51.0e-3,
    parameter real TAU_HANDOVER = 0.42e-6,
    parameter real R_ON = 7.12,
    parameter real V_REG = 1.2012,
    parameter real R_OUT = 0.149,
    parameter real F_CROSS_0 = 1.89e3,
    parameter real F_CROSS_1 = 63.7e3,
    parameter real F_CROSS_20 = 937.0e3,
    parameter real PM_0 = 73.5,
    parameter real PM_1 = 79.8,
    parameter real PM_20 = 68.6,
    parameter real R_DIVIDER = 127.0e3,
    parameter real VIN = 1.8,
    parameter real VLOGIC = 1.2,
    parameter real RLOAD = 1.2e3,
    parameter real T_EN = 2.25e-6,
    parameter real T_STOP = 160.0e-6
);

    logic clk = 1'b0;
    logic en = 1'b0;
    logic rel;
    logic ready;
    logic pgood;
    real vout;
    real iin;
    real iload;
    integer file;

    hazwake_ldo_model #(
        .T_ENABLE(T_ENABLE), .I_INRUSH(I_INRUSH), .G_INRUSH(G_INRUSH), .I_LIMIT(I_LIMIT),
        .TAU_HANDOVER(TAU_HANDOVER),
        .R_ON(R_ON), .V_REG(V_REG), .R_OUT(R_OUT),
        .F_CROSS_0(F_CROSS_0), .F_CROSS_1(F_CROSS_1), .F_CROSS_20(F_CROSS_20),
        .PM_0(PM_0), .PM_1(PM_1), .PM_20(PM_20), .R_DIVIDER(R_DIVIDER)
    ) dut (
        .vin(VIN), .vref(0.4), .en(en), .rel(rel), .iload(iload),
        .vout(vout), .iin(iin), .pgood(pgood)
    );

    hazwake_seq seq (.clk(clk), .en(en), .pgood(pgood), .rel(rel), .ready(ready));

    // 1 MHz, first rising edge at 0.5 us. Clock and EN run 5 ns off the
    // model's 10 ns steps, so no edge meets a step of the model.
    initial begin
        #505;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    always @(vout) iload = vout / RLOAD;

    initial begin
        iload = 0.0;
        file = $fopen("model_wake.dat", "w");
        $fdisplay(file, "time v(en) v(vout) v(ready) iin");
        fork
            begin
                #(T_EN * 1.0e9 + 5.0);
                en = 1'b1;
            end
            begin
                repeat ($rtoi(T_STOP * 1.0e7) + 1) begin
                    $fdisplay(file, "%.6e %.4f %.6e %.4f %.6e", $realtime * 1.0e-9,
                        en ? VLOGIC : 0.0, vout, ready ? VLOGIC : 0.0, iin);
                    #100;
                end
            end
        join
        $fclose(file);
        $finish;
    end

endmodule
