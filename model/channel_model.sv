`timescale 1ns / 1ps

// charge in by inject(charge_fc), at the time of the call; hit out. The parameters default to
// the model bench's block runs at tt, which override them at each corner.
module channel_model #(
    parameter real gain_mv_per_fc = 23.81,   // OUT step per charge left, on the return
    parameter real saturation_mv = 379.8,    // largest OUT step
    parameter real discharge_na = 47.20,     // constant discharge of the feedback
    parameter real threshold_fc = 2.102,     // smallest charge that fires, at the nominal VTHR
    parameter real threshold_mv = 45.22,     // the discriminator's level, below the baseline
    parameter real hysteresis_mv = 7.871,    // discriminator, referred to OUT
    parameter real return_lag_ns = 39.27,    // OUT behind the charge left, on the return
    parameter real delay_rise_ns = 10.87,    // charge arrival to HIT high
    parameter real delay_fall_ns = 9.081,    // trailing level to HIT low
    parameter real recovery_mv = -9.132,     // baseline shift after a saturating hit
    parameter real recovery_us = 2.104,      // its time constant
    parameter real threshold_sigma_fc = 0.098, // channel-to-channel spread
    parameter real discharge_sigma_pct = 4.0,
    parameter integer seed = 0               // 0: the nominal channel
) (
    output logic hit,
    output real  out_mv                       // OUT below the baseline
);

    real threshold;
    real discharge;
    integer draw;

    // a channel drawn from the measured spread; $dist_normal gives integers only
    initial begin
        threshold = threshold_fc;
        discharge = discharge_na;
        if (seed != 0) begin
            draw = seed;
            threshold = threshold_fc + threshold_sigma_fc * $dist_normal(draw, 0, 10000) / 10000.0;
            discharge = discharge_na * (1.0 + discharge_sigma_pct / 100.0 * $dist_normal(draw, 0, 10000) / 10000.0);
        end
        hit = 1'b0;
        out_mv = 0.0;
    end

    // charge left on the feedback capacitor: q(t) = Q - I t; OUT = min(gain q, saturation)
    real charge_left;
    real updated;
    real last_saturated;
    real shift;

    function automatic real left_now();
        real elapsed;
        elapsed = $realtime - updated;
        left_now = charge_left - discharge * 1e-3 * elapsed;
        if (left_now < 0.0)
            left_now = 0.0;
    endfunction

    // baseline shift toward the threshold after a saturating hit, in charge
    function automatic real shift_now();
        if (recovery_mv == 0.0 || last_saturated < 0.0)
            shift_now = 0.0;
        else
            shift_now = recovery_mv / gain_mv_per_fc * $exp(-($realtime - last_saturated) / (1000.0 * recovery_us));
    endfunction

    initial begin
        charge_left = 0.0;
        updated = 0.0;
        last_saturated = -1.0;
    end

    event changed;
    real rise_at;
    real fall_at;

    // HIT falls when OUT, lagging the charge left, rises through threshold - hysteresis
    task automatic inject(input real charge_fc);
        real release_fc;
        charge_left = left_now() + charge_fc;
        updated = $realtime;
        release_fc = (threshold_mv - hysteresis_mv) / gain_mv_per_fc - shift_now();
        if (charge_left > threshold - shift_now()) begin
            // discharge time (fC / nA = us) from now to the release
            rise_at = $realtime + delay_rise_ns;
            fall_at = $realtime + 1000.0 * (charge_left - release_fc) / discharge + return_lag_ns + delay_fall_ns;
            if (gain_mv_per_fc * charge_left > saturation_mv)
                last_saturated = fall_at;
            ->changed;
        end
    endtask

    function automatic real wait_until(input real at);
        wait_until = at > $realtime ? at - $realtime : 0.0;
    endfunction

    // hit edges; a charge during the hit moves the trailing edge
    always begin
        @(changed);
        #(wait_until(rise_at)) hit = 1'b1;
        while (hit) begin
            fork : waiting
                #(wait_until(fall_at)) hit = 1'b0;
                @(changed);
            join_any
            disable waiting;
        end
    end

    always #1 out_mv = gain_mv_per_fc * left_now() < saturation_mv ? gain_mv_per_fc * left_now() : saturation_mv;

endmodule
