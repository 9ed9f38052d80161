// Self-checking testbench of the stage model, with a reset test
`timescale 1ns / 1fs

module tusvin_stage_tb;

    // bench clock and phase timing
    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_FALL_NS = 15.0;
    localparam real T_SAMPLE_NS = 0.34;
    localparam real T_INT_START_NS = 0.80;
    localparam real T_INT_END_NS = 0.42;
    localparam real T_INT_NS = PERIOD_NS / 2.0 - T_INT_START_NS + T_INT_END_NS;
    localparam real FIRST_START_NS = FIRST_FALL_NS + T_INT_START_NS;
    localparam int CYCLES = 1000;

    localparam real VCM_V = 0.6;
    localparam real A0_64DB = 10.0 ** (64.0 / 20.0);

    // Values are compared within 1 nV because every expected value is a closed form of the
    // same arithmetic, while a factor of 2, a swapped edge or a sign moves them by millivolts.
    localparam real TOLERANCE_V = 1.0e-9;
    localparam real TOLERANCE_NS = 1.0e-3;

    reg clk;
    reg clk_high = 1'b1;
    reg hold_high = 1'b0;
    wire clk_short = clk | hold_high;

    real ideal_in = 0.0;
    real linear_in = 0.0;
    real twin_in = 0.0;
    real slew_in = 0.0;
    real curve_in = 0.0;
    real doublet_in = 0.0;
    real ramp_in = 0.0;
    real high_in = 0.1;

    real ideal_p, ideal_n;
    real linear_p, linear_n;
    real twin_p, twin_n;
    real zero_p, zero_n;
    real slew_p, slew_n;
    real curve_p, curve_n;
    real doublet_p, doublet_n;
    real ramp_p, ramp_n;
    real high_p, high_n;

    int checks = 0;
    int failures = 0;

    // instances
    // The gain tables give the OTA input at 0.25, 0.5, 0.75 and 1.0 V of output (curve and
    // zero, as curve_point below) and at 0.3, 0.6 and 0.9 V (ramp).
    tusvin_stage #(.GAIN_DB(200.0), .TAU_NS(0.001), .SLEW_V_PER_US(1.0e9)) ideal (
        .clk(clk_short), .vinp(VCM_V + ideal_in / 2.0), .vinn(VCM_V - ideal_in / 2.0),
        .outp(ideal_p), .outn(ideal_n));

    tusvin_stage #(.TAU_NS(3.0)) linear (
        .clk(clk_short), .vinp(VCM_V + linear_in / 2.0), .vinn(VCM_V - linear_in / 2.0),
        .outp(linear_p), .outn(linear_n));

    tusvin_stage #(.TAU_NS(3.0)) twin (
        .clk(clk_short), .vinp(VCM_V + twin_in / 2.0), .vinn(VCM_V - twin_in / 2.0),
        .outp(twin_p), .outn(twin_n));

    tusvin_stage #(
        .GAIN_GRID_V(0.25), .GAIN_VID_1(2.5e-3), .GAIN_VID_2(6.0e-3), .GAIN_VID_3(1.5e-2), .GAIN_VID_4(4.0e-2),
        .SLOW_SHARE(0.2)
    ) zero (
        .clk(clk), .vinp(VCM_V), .vinn(VCM_V), .outp(zero_p), .outn(zero_n));

    tusvin_stage #(.SLEW_V_PER_US(100.0)) slew (
        .clk(clk_short), .vinp(VCM_V + slew_in / 2.0), .vinn(VCM_V - slew_in / 2.0),
        .outp(slew_p), .outn(slew_n));

    tusvin_stage #(
        .CS_OVER_CF(0.5), .CP_OVER_CF(0.2),
        .GAIN_GRID_V(0.25), .GAIN_VID_1(2.5e-3), .GAIN_VID_2(6.0e-3), .GAIN_VID_3(1.5e-2), .GAIN_VID_4(4.0e-2),
        .TAU_NS(0.01), .SLEW_V_PER_US(1.0e6)
    ) curve (
        .clk(clk_short), .vinp(VCM_V + curve_in / 2.0), .vinn(VCM_V - curve_in / 2.0),
        .outp(curve_p), .outn(curve_n));

    tusvin_stage #(
        .VCM_V(0.55), .TAU_NS(0.5), .SLOW_SHARE(0.3), .SLOW_TAU_NS(4.0),
        .T_SAMPLE_NS(0.5), .T_INT_START_NS(1.0), .T_INT_END_NS(0.6)
    ) doublet (
        .clk(clk_short), .vinp(0.55 + doublet_in / 2.0), .vinn(0.55 - doublet_in / 2.0),
        .outp(doublet_p), .outn(doublet_n));

    tusvin_stage #(.GAIN_GRID_V(0.3), .GAIN_VID_1(3.0e-3), .GAIN_VID_2(8.0e-3), .GAIN_VID_3(3.0e-2)) ramp (
        .clk(clk), .vinp(VCM_V + ramp_in / 2.0), .vinn(VCM_V - ramp_in / 2.0),
        .outp(ramp_p), .outn(ramp_n));

    tusvin_stage high (
        .clk(clk_high), .vinp(VCM_V + high_in / 2.0), .vinn(VCM_V - high_in / 2.0),
        .outp(high_p), .outn(high_n));

    // checks
    function automatic bit finite(input real x);
        return x - x == 0.0;
    endfunction

    task automatic check(input string name, input bit pass, input real got, input real expected);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s at %0.4f ns: got %.12g, expected %.12g", name, $realtime, got, expected);
        end
    endtask

    task automatic check_near(input string name, input real got, input real expected,
                              input real tolerance);
        check(name, got - expected <= tolerance && expected - got <= tolerance, got, expected);
    endtask

    task automatic wait_until(input real t);
        if (t < $realtime)
            $fatal(1, "tusvin_stage_tb: wait for %0.4f ns at %0.4f ns", t, $realtime);
        #(t - $realtime);
    endtask

    // closed forms
    function automatic real linear_target(input real a0, input real cs, input real cp,
                                          input real v0, input real s);
        return (v0 * (1.0 + (1.0 + cp) / a0) + cs * s) / (1.0 + (1.0 + cs + cp) / a0);
    endfunction

    function automatic real linear_end(input real tau, input real v0, input real s);
        real vt;
        vt = linear_target(A0_64DB, 1.0, 0.1, v0, s);
        return vt - (vt - v0) * $exp(-T_INT_NS / tau);
    endfunction

    // the table's vid / v, interpolated in its logarithm between the 0.25 V points
    function automatic real curve_point(input int k);
        case (k)
            1: return 2.5e-3;
            2: return 6.0e-3;
            3: return 1.5e-2;
            default: return 4.0e-2;
        endcase
    endfunction

    function automatic real curve_vid(input real v);
        real magnitude;
        real position;
        int k;
        magnitude = v < 0.0 ? -v : v;
        position = magnitude / 0.25;
        if (position <= 1.0)
            return v * curve_point(1) / 0.25;
        k = int'($floor(position));
        return v * $exp($ln(curve_point(k) / (k * 0.25)) * (k + 1.0 - position)
                        + $ln(curve_point(k + 1) / ((k + 1) * 0.25)) * (position - k));
    endfunction

    function automatic real curve_residual(input real v0, input real v1, input real s);
        return v1 + curve_vid(v1) * (1.0 + 0.5 + 0.2) - (v0 + curve_vid(v0) * (1.0 + 0.2) + 0.5 * s);
    endfunction

    // clocks
    initial begin
        clk = 1'bx;
        #2.0 clk = 1'b0;
        #(FIRST_FALL_NS - PERIOD_NS / 2.0 - 2.0);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0) clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // Only the zero and ramp instances run every cycle. The others have their clocks held
    // high after their last check to keep the run short, which freezes them in the sampling phase.
    initial repeat (8) #(PERIOD_NS / 2.0) clk_high = !clk_high;

    initial begin
        #(FIRST_FALL_NS + 4.0 * PERIOD_NS - PERIOD_NS / 4.0);
        hold_high = 1'b1;
    end

    // inputs
    initial begin
        linear_in = 0.2;
        twin_in = -0.2;
        slew_in = 0.8;
        curve_in = 0.3;
        wait_until(FIRST_FALL_NS + T_SAMPLE_NS - 0.01);
        ideal_in = 0.25;
        wait_until(FIRST_FALL_NS + T_SAMPLE_NS + 0.01);
        ideal_in = 0.0;
        wait_until(FIRST_FALL_NS + 0.45);
        doublet_in = 0.1;
        wait_until(FIRST_FALL_NS + 0.55);
        doublet_in = 0.0;
        wait_until(25.0);
        slew_in = 0.0;
        wait_until(FIRST_FALL_NS + PERIOD_NS + T_SAMPLE_NS - 0.01);
        ideal_in = -0.4;
        wait_until(FIRST_FALL_NS + PERIOD_NS + T_SAMPLE_NS + 0.01);
        ideal_in = 0.0;
        wait_until(45.0);
        linear_in = 0.0;
        twin_in = 0.0;
        curve_in = 0.0;
    end

    // every update finite
    int nonfinite_updates = 0;
    always @(ideal_p, ideal_n, linear_p, linear_n, twin_p, twin_n, zero_p, zero_n, slew_p, slew_n,
             curve_p, curve_n, doublet_p, doublet_n, ramp_p, ramp_n, high_p, high_n)
        if (!(finite(ideal_p) && finite(ideal_n) && finite(linear_p) && finite(linear_n)
              && finite(twin_p) && finite(twin_n) && finite(zero_p) && finite(zero_n)
              && finite(slew_p) && finite(slew_n) && finite(curve_p) && finite(curve_n)
              && finite(doublet_p) && finite(doublet_n) && finite(ramp_p) && finite(ramp_n)
              && finite(high_p) && finite(high_n))) begin
            if (nonfinite_updates == 0)
                $display("FAIL an output is NaN or infinite at %0.4f ns", $realtime);
            nonfinite_updates++;
        end

    // Outputs are read on a 10 ps grid placed 5 ps after the model's updates, so every read
    // sees a settled value. The grid also moves the ramp input.
    int not_at_vcm = 0;
    int above_swing = 0;
    int falling = 0;
    real ramp_previous = 0.0;
    real slew_previous = 0.0;
    real slew_level;
    real slew_cross_ns = -1.0;

    initial begin : grid
        real t;
        real ramp_v;
        real slew_v;

        slew_level = linear_target(A0_64DB, 1.0, 0.1, 0.0, 0.8) - 0.1;
        #0.005;
        forever begin
            t = $realtime;
            ramp_in = 2.0e-3 * t;

            if (t < FIRST_START_NS)
                if (ideal_p != VCM_V || ideal_n != VCM_V || linear_p != VCM_V || linear_n != VCM_V
                    || twin_p != VCM_V || twin_n != VCM_V || zero_p != VCM_V || zero_n != VCM_V
                    || slew_p != VCM_V || slew_n != VCM_V || curve_p != VCM_V || curve_n != VCM_V
                    || doublet_p != 0.55 || doublet_n != 0.55
                    || ramp_p != VCM_V || ramp_n != VCM_V)
                    not_at_vcm++;
            if (t < PERIOD_NS / 2.0 + T_INT_START_NS)
                if (high_p != VCM_V || high_n != VCM_V)
                    not_at_vcm++;

            ramp_v = ramp_p - ramp_n;
            if (ramp_v > 0.9 + 1.0e-12)
                above_swing++;
            if (ramp_v < ramp_previous - 1.0e-12)
                falling++;
            ramp_previous = ramp_v;

            // slewing end, placed back on the update times
            slew_v = slew_p - slew_n;
            if (t > FIRST_START_NS && t < FIRST_START_NS + T_INT_NS && slew_cross_ns < 0.0
                && slew_previous < slew_level && slew_v >= slew_level)
                slew_cross_ns = t - 0.015 + 0.01 * (slew_level - slew_previous) / (slew_v - slew_previous);
            slew_previous = slew_v;

            #0.01;
        end
    end

    // known answers
    real v0;
    real v1;
    real v2;
    real held;
    real vt;
    real ts;
    real doublet_time;
    real magnitude;
    real zero_worst = 0.0;
    reg zero_done = 1'b0;

    initial begin
        for (int k = 1; k <= CYCLES; k++) begin
            wait_until(FIRST_FALL_NS + k * PERIOD_NS + 0.5);
            magnitude = zero_p - zero_n < 0.0 ? zero_n - zero_p : zero_p - zero_n;
            if (!(magnitude <= zero_worst))
                zero_worst = magnitude;
        end
        zero_done = 1'b1;
    end

    initial begin
        // no jump at the doublet's integration start
        wait_until(FIRST_FALL_NS + 1.0 + 0.005);
        check_near("doublet output at the integration start", doublet_p - doublet_n, 0.0, 1.0e-12);

        // slewing ramp
        wait_until(FIRST_START_NS + 2.005);
        check_near("slew rate during slewing", slew_p - slew_n, 0.1 * 2.0, TOLERANCE_V);

        // held value just after the end
        wait_until(FIRST_FALL_NS + PERIOD_NS / 2.0 + T_INT_END_NS + 0.005);
        held = linear_p - linear_n;

        wait_until(FIRST_FALL_NS + PERIOD_NS / 2.0 + 5.5);
        vt = linear_target(A0_64DB, 1.0, 0.1, 0.0, 0.1);
        check_near("clock high at time zero, end of the first integration", high_p - high_n,
                   vt - vt * $exp(-T_INT_NS / 1.0), TOLERANCE_V);

        // first integration
        wait_until(FIRST_FALL_NS + PERIOD_NS + 0.5);
        check_near("ideal step moves the output by the sampled input", ideal_p - ideal_n, 0.25,
                   TOLERANCE_V);
        v0 = linear_p - linear_n;
        check_near("linear step, end of the phase", v0, linear_end(3.0, 0.0, 0.2), TOLERANCE_V);
        check("output held from the end of integration through sampling", held == v0, held, v0);
        check_near("outp above common mode by half the output", linear_p - VCM_V, v0 / 2.0, 1.0e-12);
        check_near("outn below common mode by half the output", VCM_V - linear_n, v0 / 2.0, 1.0e-12);
        check_near("twin with the opposite input, alongside the linear instance", twin_p - twin_n,
                   linear_end(3.0, 0.0, -0.2), TOLERANCE_V);
        check_near("twin mirrors the linear instance", twin_p - twin_n, -v0, TOLERANCE_V);

        vt = linear_target(A0_64DB, 1.0, 0.1, 0.0, 0.8);
        ts = (vt - 0.1) / 0.1;
        check_near("slewing time", slew_cross_ns - FIRST_START_NS, ts, TOLERANCE_NS);
        check_near("slew-limited step, end of the phase", slew_p - slew_n,
                   vt - 0.1 * $exp(-(T_INT_NS - ts) / 1.0), TOLERANCE_V);

        v1 = curve_p - curve_n;
        check_near("gain curve, charge balance of the first phase", curve_residual(0.0, v1, 0.3), 0.0,
                   TOLERANCE_V);

        vt = linear_target(A0_64DB, 1.0, 0.1, 0.0, 0.1);
        doublet_time = PERIOD_NS / 2.0 - 1.0 + 0.6;
        check_near("two time constants, end of the phase", doublet_p - doublet_n,
                   vt - vt * (0.7 * $exp(-doublet_time / 0.5) + 0.3 * $exp(-doublet_time / 4.0)),
                   TOLERANCE_V);
        check_near("own common mode", (doublet_p + doublet_n) / 2.0, 0.55, 1.0e-12);

        // second integration, from a non-zero start
        wait_until(FIRST_FALL_NS + 2.0 * PERIOD_NS + 0.5);
        check_near("ideal second step with a negative input", ideal_p - ideal_n, -0.15, TOLERANCE_V);
        v2 = linear_p - linear_n;
        check_near("linear step from a non-zero output", v2, linear_end(3.0, v0, 0.2), TOLERANCE_V);
        check_near("gain curve, charge balance of the second phase",
                   curve_residual(v1, curve_p - curve_n, 0.3), 0.0, TOLERANCE_V);

        // third integration, input zero
        wait_until(FIRST_FALL_NS + 3.0 * PERIOD_NS + 0.5);
        check_near("linear leak with zero input", linear_p - linear_n, linear_end(3.0, v2, 0.0),
                   TOLERANCE_V);

        // zero input over many cycles
        wait (zero_done);
        check("zero input held over many cycles", zero_worst <= 1.0e-12, zero_worst, 0.0);

        // ramp and reset, over the whole run
        check_near("ramp reaches the end of the swing", ramp_p - ramp_n, 0.9, TOLERANCE_V);
        check("ramp never above the swing", above_swing == 0, above_swing, 0);
        check("ramp never falls", falling == 0, falling, 0);
        check("outputs at common mode before the first integration", not_at_vcm == 0, not_at_vcm, 0);
        check("every output finite at every update", nonfinite_updates == 0, nonfinite_updates, 0);

        if (failures > 0)
            $fatal(1, "tusvin_stage_tb: %0d of %0d checks failed", failures, checks);
        $display("tusvin_stage_tb: %0d checks passed", checks);
        $finish(0);
    end

endmodule
