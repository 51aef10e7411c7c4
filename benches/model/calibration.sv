// Calibration from EN through READY on the model

// vitra_cal searches against the offset model of both channels, and the receive path's model
// gives the tank's envelope time constant and the buffer's poles. CALCLK starts from reset when
// DIVEN rises, with the first rising edge and the period that the cal_div block run measured.
// After READY the LO runs and the receive path's gain settles through the tank's envelope and
// the buffer's two poles, while the bias settles from EN with its slowest start-up time constant:
//
//     gain(t) = gain_settled * envelope(t - t_ready) * (1 - exp(-(t - t_en) / tau_start))
//
// envelope(t) is the step response of three real poles (tank, buffer p1 and p2). The calibration
// time is the first time after which READY is high and gain(t) stays within 1 dB of settled.

`timescale 1ns/1ps

module calibration;
    import complex_math::*;

    localparam real STEP_NS = 0.05;
    localparam real RUN_NS = 4000.0;
    localparam real WITHIN_1DB = 0.891251;

    logic       calclk = 1'b0;
    logic       pd;
    logic       en;
    logic       divsel;
    logic       cmpi, cmpq;
    logic [5:0] daci, dacq;
    logic       mute, fast, loen, cmpen, diven, ready, on;

    real period_ns;
    real first_edge_ns;
    real tau_start_ns;
    real tau_tank_ns;
    real tau_buffer1_ns;
    real tau_buffer2_ns;
    real enable_ns;
    real ready_ns = -1.0;
    real first_strobe_ns = -1.0;
    real settled_ns = -1.0;

    vitra_cal cal (
        .CALCLK(calclk), .PD(pd), .EN(en), .DIVSEL(divsel), .CMPI(cmpi), .CMPQ(cmpq),
        .DACI(daci), .DACQ(dacq), .MUTE(mute), .FAST(fast), .LOEN(loen),
        .CMPEN(cmpen), .DIVEN(diven), .READY(ready), .ON(on)
    );

    baseband_offset channel_i (.code(daci), .mute(mute), .strobe(cmpen), .decision(cmpi));
    baseband_offset channel_q (.code(dacq), .mute(mute), .strobe(cmpen), .decision(cmpq));
    rx_path path ();

    // Load the offset path and the time constants
    initial begin
        period_ns      = path.parameter_value("period_ns");
        first_edge_ns  = path.parameter_value("first_edge_ns");
        tau_start_ns   = path.parameter_value("tau_start_ns");
        path.load();
        tau_tank_ns    = 1e9 * path.tau_tank();
        tau_buffer1_ns = 1e9 / (2.0 * PI * path.p1);
        tau_buffer2_ns = 1e9 / (2.0 * PI * path.p2);
        divsel         = path.parameter_value("divsel") > 0.5;
        channel_i.v_search = path.parameter_value("i_search");
        channel_q.v_search = path.parameter_value("q_search");
        for (int k = 0; k < 6; k++) begin
            channel_i.weight[k] = path.parameter_value($sformatf("i_weight%0d", k));
            channel_q.weight[k] = path.parameter_value($sformatf("q_weight%0d", k));
        end
        channel_i.v_half = channel_i.weight[0] / 2.0;
        channel_q.v_half = channel_q.weight[0] / 2.0;
    end

    // Run CALCLK from reset while DIVEN is high, as cal_div does
    always begin
        wait (diven === 1'b1);
        #(first_edge_ns);
        while (diven === 1'b1) begin
            calclk = 1'b1;
            #(period_ns / 2.0) calclk = 1'b0;
            #(period_ns / 2.0);
        end
    end

    // Note the first strobe and READY
    always @(posedge cmpen) if (first_strobe_ns < 0.0) first_strobe_ns = $realtime - enable_ns;
    always @(posedge ready) ready_ns = $realtime - enable_ns;

    // Settle the envelope through three real poles once the LO runs, and the bias from EN
    real stage1 = 0.0, stage2 = 0.0, stage3 = 0.0;
    real bias;
    real gain;

    initial begin
        #1 pd = 1'b1;
        en = 1'b0;
        #100 pd = 1'b0;
        #100 en = 1'b1;
        enable_ns = $realtime;
        while ($realtime - enable_ns < RUN_NS) begin
            #(STEP_NS);
            if (loen === 1'b1 && ready === 1'b1) begin
                stage1 = stage1 + STEP_NS / tau_tank_ns * (1.0 - stage1);
                stage2 = stage2 + STEP_NS / tau_buffer1_ns * (stage1 - stage2);
                stage3 = stage3 + STEP_NS / tau_buffer2_ns * (stage2 - stage3);
            end
            bias = 1.0 - $exp(-($realtime - enable_ns) / tau_start_ns);
            gain = stage3 * bias;
            if (ready === 1'b1 && gain >= WITHIN_1DB) begin
                if (settled_ns < 0.0) settled_ns = $realtime - enable_ns;
            end else begin
                settled_ns = -1.0;
            end
        end

        if ((^{daci, dacq, mute, fast, loen, cmpen, diven, ready, on}) === 1'bx) begin
            $display("unknown output at the end: %b %b %b %b %b %b %b %b %b", daci, dacq, mute, fast, loen,
                     cmpen, diven, ready, on);
            $fatal(1);
        end
        if (ready_ns < 0.0 || settled_ns < 0.0) begin
            $display("the gain did not settle within 1 dB in %.0f ns (READY at %.1f ns)", RUN_NS, ready_ns);
            $fatal(1);
        end
        $display("code_i = %0d", daci);
        $display("code_q = %0d", dacq);
        $display("first_strobe_ns = %.3f", first_strobe_ns);
        $display("ready_ns = %.3f", ready_ns);
        $display("tau_tank_ns = %.3f", tau_tank_ns);
        $display("tau_buffer_ns = %.3f", tau_buffer1_ns + tau_buffer2_ns);
        $display("time_ns = %.3f", settled_ns);
        $finish;
    end

endmodule
