// Real-number model of one switched-capacitor integrator stage. The differential input is
// taken at the sampling instant after clk falls, and at the start of the integration phase
// the output heads for the charge-conservation target, which carries the OTA's finite and
// output-dependent gain. It moves at the slew rate until the error is within the linear
// range, then settles with a fast and a slow time constant, and it freezes at the end of the
// phase and holds through the sampling phase.
`timescale 1ns / 1fs

module tusvin_stage #(
    parameter real VCM_V = 0.6,
    parameter real CS_OVER_CF = 1.0,
    parameter real CP_OVER_CF = 0.1,
    parameter real GAIN_DB = 64.0,
    parameter real SWING_V = 1.0,
    // gain curve: the OTA input that holds k grid steps of differential output, zero where unused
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
    parameter real STEP_PS = 10.0
) (
    input wire clk,
    input real vinp,
    input real vinn,
    output real outp = VCM_V,
    output real outn = VCM_V
);

    localparam real A0 = 10.0 ** (GAIN_DB / 20.0);
    localparam int TABLE_SIZE = 12;
    localparam real BETA = 1.0 / (1.0 + CS_OVER_CF + CP_OVER_CF);
    localparam real SLEW_V_PER_NS = SLEW_V_PER_US * 1.0e-3;
    localparam real V_LIN = SLEW_V_PER_US * 1.0e6 * TAU_NS * 1.0e-9;
    localparam real STEP_NS = STEP_PS * 1.0e-3;

    // phase state, differential voltages and absolute times in ns
    real vod = 0.0;
    real sample = 0.0;
    real phase_start = 0.0;
    real slew_end = 0.0;
    real start_vod = 0.0;
    real target = 0.0;
    real linear_error = 0.0;
    real slew_direction = 0.0;
    reg integrating = 1'b0;
    reg clk_level = 1'bx;

    // gain curve from the GAIN_VID parameters where the first is given, else a flat gain of
    // GAIN_DB up to SWING_V
    real table_vid [1:TABLE_SIZE] = '{GAIN_VID_1, GAIN_VID_2, GAIN_VID_3, GAIN_VID_4,
                                      GAIN_VID_5, GAIN_VID_6, GAIN_VID_7, GAIN_VID_8,
                                      GAIN_VID_9, GAIN_VID_10, GAIN_VID_11, GAIN_VID_12};
    int table_points = 0;
    real swing = SWING_V;

    function automatic bit finite(input real x);
        return x - x == 0.0;
    endfunction

    // OTA input that holds the differential output v
    // Between table points vid / v is interpolated in its logarithm, because the gain falls
    // about exponentially toward the end of the swing.
    function automatic real vid(input real v);
        real magnitude;
        real position;
        int k;

        if (table_points == 0)
            return v / A0;
        magnitude = v < 0.0 ? -v : v;
        position = magnitude / GAIN_GRID_V;
        if (position <= 1.0)
            return v * table_vid[1] / GAIN_GRID_V;
        k = int'($floor(position));
        if (k >= table_points)
            return v * table_vid[table_points] / (table_points * GAIN_GRID_V);
        return v * $exp($ln(table_vid[k] / (k * GAIN_GRID_V)) * (k + 1.0 - position)
                        + $ln(table_vid[k + 1] / ((k + 1) * GAIN_GRID_V)) * (position - k));
    endfunction

    function automatic real left_side(input real v);
        return v + vid(v) / BETA;
    endfunction

    // vt + vid(vt)/beta = v0 + vid(v0)*(1 + Cp/Cf) + (Cs/Cf)*s, by bisection over the swing
    function automatic real charge_target(input real v0, input real s);
        real right_side;
        real low;
        real high;
        real middle;

        right_side = v0 + vid(v0) * (1.0 + CP_OVER_CF) + CS_OVER_CF * s;
        if (!finite(right_side)) begin
            $warning("%m: charge target is not finite at %0.4f ns, output held", $realtime);
            return v0;
        end
        if (right_side >= left_side(swing))
            return swing;
        if (right_side <= left_side(-swing))
            return -swing;

        low = -swing;
        high = swing;
        repeat (100) begin
            middle = 0.5 * (low + high);
            if (left_side(middle) < right_side)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // output during the phase, slewing up to slew_end and then settling
    function automatic real vod_at(input real t);
        if (t < slew_end)
            return start_vod + slew_direction * SLEW_V_PER_NS * (t - phase_start);
        return target - linear_error * ((1.0 - SLOW_SHARE) * $exp(-(t - slew_end) / TAU_NS)
                                         + SLOW_SHARE * $exp(-(t - slew_end) / SLOW_TAU_NS));
    endfunction

    task automatic drive_outputs;
        outp = VCM_V + vod / 2.0;
        outn = VCM_V - vod / 2.0;
    endtask

    task automatic take_sample;
        sample = vinp - vinn;
        if (!finite(sample)) begin
            $warning("%m: input is not finite at %0.4f ns, taken as zero", $realtime);
            sample = 0.0;
        end
    endtask

    task automatic start_integration;
        real error;

        start_vod = integrating ? vod_at($realtime) : vod;
        phase_start = $realtime;
        target = charge_target(start_vod, sample);
        error = target - start_vod;
        slew_direction = error < 0.0 ? -1.0 : 1.0;

        if (error > V_LIN || error < -V_LIN) begin
            slew_end = phase_start + (slew_direction * error - V_LIN) / SLEW_V_PER_NS;
            linear_error = slew_direction * V_LIN;
        end else begin
            slew_end = phase_start;
            linear_error = error;
        end

        vod = start_vod;
        integrating = 1'b1;
        drive_outputs();
    endtask

    task automatic end_integration;
        if (integrating) begin
            vod = vod_at($realtime);
            integrating = 1'b0;
            drive_outputs();
        end
    endtask

    // parameter checks
    initial begin
        if (!(TAU_NS > 0.0 && SLOW_TAU_NS > 0.0 && SLEW_V_PER_US > 0.0 && STEP_PS > 0.0))
            $fatal(1, "%m: TAU_NS, SLOW_TAU_NS, SLEW_V_PER_US and STEP_PS must be positive");
        if (!(SWING_V > 0.0 && CS_OVER_CF >= 0.0 && CP_OVER_CF >= 0.0 && finite(A0)))
            $fatal(1, "%m: SWING_V must be positive, CS_OVER_CF and CP_OVER_CF not negative and GAIN_DB finite");
        if (!(SLOW_SHARE >= -1.0 && SLOW_SHARE <= 1.0))
            $fatal(1, "%m: SLOW_SHARE must lie in -1 to 1");
        if (!(T_SAMPLE_NS >= 0.0 && T_SAMPLE_NS <= T_INT_START_NS && T_INT_END_NS >= 0.0))
            $fatal(1, "%m: the sampling instant must come before the integration start");
    end

    // The curve is checked before time advances, because the bisection needs a rising vid(v).
    // The comparisons are written so that a NaN also fails them.
    initial begin : gain_curve
        real previous;
        real present;

        while (table_points < TABLE_SIZE && table_vid[table_points + 1] != 0.0)
            table_points++;
        for (int k = table_points + 1; k <= TABLE_SIZE; k++)
            if (table_vid[k] != 0.0)
                $fatal(1, "%m: GAIN_VID_%0d is given after an unused entry", k);
        if (table_points > 0) begin
            if (!(GAIN_GRID_V > 0.0))
                $fatal(1, "%m: GAIN_GRID_V must be positive");
            swing = table_points * GAIN_GRID_V;
            previous = 0.0;
            for (int k = 1; k <= table_points; k++) begin
                if (!(table_vid[k] > previous) || !finite(table_vid[k]))
                    $fatal(1, "%m: the gain table must rise from zero, GAIN_VID_%0d is %g", k, table_vid[k]);
                previous = table_vid[k];
            end
        end

        previous = vid(-swing);
        for (int i = 1; i <= 2000; i++) begin
            present = vid(-swing + 2.0 * swing * i / 2000.0);
            if (!(present > previous) || !finite(present))
                $fatal(1, "%m: vid(v) is not rising over the swing");
            previous = present;
        end
    end

    // Edges count only between known levels, so an x or z on clk at start-up is not an edge.
    // A clock that is high from time zero may not raise an event, so its level is read once
    // more at the end of time zero.
    initial #0
        if (clk === 1'b0 || clk === 1'b1)
            clk_level = clk;

    always @(clk) begin
        if (clk === 1'b0 && clk_level === 1'b1)
            fork
                #(T_SAMPLE_NS) take_sample();
                #(T_INT_START_NS) start_integration();
            join_none
        if (clk === 1'b1 && clk_level === 1'b0)
            fork
                #(T_INT_END_NS) end_integration();
            join_none
        if (clk === 1'b0 || clk === 1'b1)
            clk_level = clk;
    end

    // output updates in the integration phase
    always @(posedge integrating)
        while (integrating) begin
            #(STEP_NS);
            if (integrating) begin
                vod = vod_at($realtime);
                drive_outputs();
            end
        end

endmodule
