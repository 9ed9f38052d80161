// Step response of one model stage, printed for the model bench
`timescale 1ns / 1fs

module tusvin_stage_step #(
    parameter real VCM_V = 0.6,
    parameter real CS_OVER_CF = 1.0,
    parameter real CP_OVER_CF = 0.1,
    parameter real GAIN_DB = 64.0,
    parameter real SWING_V = 1.0,
    parameter real GAIN_GRID_V = 0.05,
    parameter real GAIN_VID_1 = 0.0,
    parameter real GAIN_VID_2 = 0.0,
    parameter real GAIN_VID_3 = 0.0,
    parameter real GAIN_VID_4 = 0.0,
    parameter real GAIN_VID_5 = 0.0,
    parameter real GAIN_VID_6 = 0.0,
    parameter real GAIN_VID_7 = 0.0,
    parameter real GAIN_VID_8 = 0.0,
    parameter real GAIN_VID_9 = 0.0,
    parameter real GAIN_VID_10 = 0.0,
    parameter real GAIN_VID_11 = 0.0,
    parameter real GAIN_VID_12 = 0.0,
    parameter real TAU_NS = 1.0,
    parameter real SLEW_V_PER_US = 300.0,
    parameter real SLOW_SHARE = 0.0,
    parameter real SLOW_TAU_NS = 10.0,
    parameter real T_SAMPLE_NS = 0.34,
    parameter real T_INT_START_NS = 0.80,
    parameter real T_INT_END_NS = 0.42,
    parameter real STEP_PS = 10.0,
    parameter real PERIOD_NS = 20.0,
    parameter real CLK_EDGE_NS = 0.05,
    parameter real STEP_V = 0.8,
    parameter real STEP_ON_NS = 55.0,
    parameter real STEP_OFF_NS = 75.0,
    parameter real STOP_NS = 121.0
);

    reg clk = 1'b0;
    real vd = 0.0;
    real vinp = VCM_V;
    real vinn = VCM_V;
    real outp;
    real outn;
    real vod = 0.0;
    reg integrated = 1'b0;

    tusvin_stage #(
        .VCM_V(VCM_V), .CS_OVER_CF(CS_OVER_CF), .CP_OVER_CF(CP_OVER_CF),
        .GAIN_DB(GAIN_DB), .SWING_V(SWING_V), .GAIN_GRID_V(GAIN_GRID_V),
        .GAIN_VID_1(GAIN_VID_1), .GAIN_VID_2(GAIN_VID_2), .GAIN_VID_3(GAIN_VID_3),
        .GAIN_VID_4(GAIN_VID_4), .GAIN_VID_5(GAIN_VID_5), .GAIN_VID_6(GAIN_VID_6),
        .GAIN_VID_7(GAIN_VID_7), .GAIN_VID_8(GAIN_VID_8), .GAIN_VID_9(GAIN_VID_9),
        .GAIN_VID_10(GAIN_VID_10), .GAIN_VID_11(GAIN_VID_11), .GAIN_VID_12(GAIN_VID_12),
        .TAU_NS(TAU_NS), .SLEW_V_PER_US(SLEW_V_PER_US),
        .SLOW_SHARE(SLOW_SHARE), .SLOW_TAU_NS(SLOW_TAU_NS),
        .T_SAMPLE_NS(T_SAMPLE_NS), .T_INT_START_NS(T_INT_START_NS),
        .T_INT_END_NS(T_INT_END_NS), .STEP_PS(STEP_PS)
    ) stage (
        .clk(clk), .vinp(vinp), .vinn(vinn), .outp(outp), .outn(outn));

    always @(vd) begin
        vinp = VCM_V + vd / 2.0;
        vinn = VCM_V - vd / 2.0;
    end

    always @(outp, outn)
        vod = outp - outn;

    // Edges are placed on absolute times, so a period that is not a whole number of
    // femtoseconds does not drift.
    initial begin : clock
        int k;

        if (!(PERIOD_NS > 0.0 && STOP_NS > 0.0 && STEP_ON_NS >= 0.0 && STEP_OFF_NS >= STEP_ON_NS))
            $fatal(1, "%m: needs positive PERIOD_NS and STOP_NS and 0 <= STEP_ON_NS <= STEP_OFF_NS");
        for (k = 0; CLK_EDGE_NS + k * PERIOD_NS / 2.0 <= STOP_NS; k++) begin
            #(CLK_EDGE_NS + k * PERIOD_NS / 2.0 - $realtime);
            clk = (k % 2 == 0);
        end
    end

    // differential step
    initial begin
        #(STEP_ON_NS) vd = STEP_V;
        #(STEP_OFF_NS - STEP_ON_NS) vd = 0.0;
    end

    // Lines are printed with $strobe, after the stage has frozen or sampled in the same time step.
    always @(negedge clk) begin
        #(T_SAMPLE_NS) $strobe("sample %.6f %.9e", $realtime, vod);
        #(T_INT_START_NS - T_SAMPLE_NS) integrated = 1'b1;
    end

    always @(posedge clk)
        if (integrated)
            #(T_INT_END_NS) $strobe("end %.6f %.9e", $realtime, vod);

    initial begin
        #(STOP_NS);
        $strobe("done");
        $finish(0);
    end

endmodule
