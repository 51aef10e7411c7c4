// Calibration sequencer against the offset model

`timescale 1ns/1ps

module vitra_cal_bench;

    localparam int  MID_SCALE       = 32;
    localparam int  STROBES         = 6;
    localparam int  MAX_PERIODS     = 20;
    localparam real FIRST_STROBE_NS = 400.0;
    localparam real EDGE_NS         = 0.01;
    localparam real TIE_SHARE       = 0.05;
    localparam real MODEL_V         = 1e-9;
    localparam real HOLD_NS         = 1000.0;
    localparam real PD_PULSE_NS     = 300.0;

    // CALCLK periods at the ends of each band
    localparam real LOW_SHORT_NS  = 64e3 / 500.0;
    localparam real LOW_LONG_NS   = 64e3 / 433.0;
    localparam real HIGH_SHORT_NS = 128e3 / 960.0;
    localparam real HIGH_LONG_NS  = 128e3 / 501.0;

    logic       calclk = 1'b0;
    logic       pd, en, divsel;
    logic       cmpi, cmpq;
    logic [5:0] daci, dacq;
    logic       mute, fast, loen, cmpen, diven, ready, on;

    vitra_cal cal (
        .CALCLK(calclk), .PD(pd), .EN(en), .DIVSEL(divsel), .CMPI(cmpi), .CMPQ(cmpq),
        .DACI(daci), .DACQ(dacq), .MUTE(mute), .FAST(fast), .LOEN(loen),
        .CMPEN(cmpen), .DIVEN(diven), .READY(ready), .ON(on)
    );

    baseband_offset channel_i (.code(daci), .mute(mute), .strobe(cmpen), .decision(cmpi));
    baseband_offset channel_q (.code(dacq), .mute(mute), .strobe(cmpen), .decision(cmpq));

    // Channel parameters, index 0 for I and 1 for Q, in volts
    real lsb    [0:1];
    real search [0:1];
    real half   [0:1];
    real cmp    [0:1];
    real weight [0:1][0:5];
    int  expected [0:1];

    // State of the present calibration
    string label = "power-up";
    int    failures = 0;
    int    runs = 0;
    int    strobes;
    real   period_ns = LOW_SHORT_NS;
    real   start_ns;
    real   first_strobe_ns;
    real   ready_ns;
    real   last_rise_ns = -1.0;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s (at %0.3f ns)", label, what, $realtime);
    endtask

    // Model output of one channel at a code, worked out here apart from the model
    function automatic real output_v(input int channel, input int code, input bit muted);
        real sum;
        sum = search[channel] + (muted ? 0.0 : half[channel]);
        for (int k = 0; k < 6; k++)
            sum += (real'((code >> k) & 1) - (k == 5 ? 1.0 : 0.0)) * weight[channel][k];
        return sum;
    endfunction

    // Largest code whose output lies below the threshold, 0 when none does
    function automatic int largest_code(input int channel);
        int best;
        best = 0;
        for (int code = 0; code < 64; code++)
            if (output_v(channel, code, 1'b1) <= cmp[channel]) best = code;
        return best;
    endfunction

    // Code under trial while the search tries one bit
    function automatic int trial_code(input int final_code, input int bit_index);
        return (final_code & ~((2 << bit_index) - 1)) | (1 << bit_index);
    endfunction

    // Any X or Z bit turns the parity unknown
    function automatic bit unknown_outputs();
        return (^{daci, dacq, mute, fast, loen, cmpen, diven, ready, on}) === 1'bx;
    endfunction

    // Set both channels and work out the codes that the search must find
    // A case whose threshold lies within TIE_SHARE of an LSB of some code's output is refused,
    // because its code would then depend on rounding.
    task automatic set_offsets(input real offset_i, input real offset_q);
        search[0] = offset_i;
        search[1] = offset_q;
        channel_i.v_search = offset_i;
        channel_q.v_search = offset_q;
        for (int channel = 0; channel < 2; channel++) begin
            expected[channel] = largest_code(channel);
            for (int code = 0; code < 64; code++)
                if (magnitude(output_v(channel, code, 1'b1) - cmp[channel]) < TIE_SHARE * lsb[channel])
                    fail($sformatf("bench case: channel %0d code %0d lies on the threshold", channel, code));
        end
    endtask

    // Load the channels' DAC, half unit and comparator
    task automatic load_channels();
        real error_q [0:5];
        error_q = '{0.004, -0.003, 0.005, -0.002, 0.003, -0.004};
        lsb = '{3.2e-3, 2.9e-3};
        cmp = '{1.7e-3, -2.3e-3};
        for (int channel = 0; channel < 2; channel++) begin
            half[channel] = 0.5 * lsb[channel];
            for (int k = 0; k < 6; k++)
                weight[channel][k] = lsb[channel] * (2.0 ** k) * (channel == 0 ? 1.0 : 1.0 + error_q[k]);
        end
        channel_i.v_half = half[0];
        channel_q.v_half = half[1];
        channel_i.v_cmp  = cmp[0];
        channel_q.v_cmp  = cmp[1];
        for (int k = 0; k < 6; k++) begin
            channel_i.weight[k] = weight[0][k];
            channel_q.weight[k] = weight[1][k];
        end

        // Check that both DACs are monotonic, or the largest code is no SAR result
        for (int channel = 0; channel < 2; channel++)
            for (int code = 0; code < 63; code++)
                if (output_v(channel, code + 1, 1'b1) <= output_v(channel, code, 1'b1))
                    fail($sformatf("bench case: DAC %0d is not monotonic at code %0d", channel, code));
    endtask

    // Run CALCLK from reset while DIVEN is high
    // cal_div restarts its count whenever DIVEN falls, so the clock drops at once and the next
    // rising edge comes half a period after DIVEN rises again.
    always begin : divider
        wait (diven === 1'b1);
        forever begin
            #(period_ns / 2.0) calclk = 1'b1;
            #(period_ns / 2.0) calclk = 1'b0;
        end
    end

    always @(negedge diven) begin
        disable divider;
        calclk = 1'b0;
    end

    // Check CMPEN in the middle of each high phase
    always @(posedge calclk) begin
        last_rise_ns = $realtime;
        #(period_ns / 4.0);
        if (calclk === 1'b1 && cmpen !== 1'b0) fail("CMPEN high during the high phase of CALCLK");
    end

    // Check each strobe and the code under trial
    always @(posedge cmpen) begin
        strobes++;
        if (strobes == 1) first_strobe_ns = $realtime;
        if (calclk !== 1'b0) fail("CMPEN rose while CALCLK was high");
        if (ready !== 1'b0) fail("CMPEN rose after READY");
        if (on !== 1'b1) fail("CMPEN rose while ON was low");
        if (mute !== 1'b1) fail("MUTE low at a strobe");
        if (loen !== 1'b0) fail("LOEN high at a strobe");
        if (fast !== 1'b0) fail("FAST high at a strobe");
        if (strobes > STROBES) begin
            fail($sformatf("strobe %0d of a search of %0d bits", strobes, STROBES));
        end else begin
            if (daci !== trial_code(expected[0], STROBES - strobes))
                fail($sformatf("DACI %0d at the trial of bit %0d, expected %0d",
                               daci, STROBES - strobes, trial_code(expected[0], STROBES - strobes)));
            if (dacq !== trial_code(expected[1], STROBES - strobes))
                fail($sformatf("DACQ %0d at the trial of bit %0d, expected %0d",
                               dacq, STROBES - strobes, trial_code(expected[1], STROBES - strobes)));
        end
    end

    // Check that the codes move only on a rising CALCLK edge or PD
    always @(daci or dacq) begin
        if (pd !== 1'b1 && $realtime != last_rise_ns) fail("code changed away from a rising CALCLK edge");
    end

    // Check that MUTE stays high until READY
    always @(negedge mute) begin
        #0.001;
        if (on === 1'b1 && ready !== 1'b1) fail("MUTE fell before READY");
    end

    always @(posedge ready) ready_ns = $realtime;

    // Start a calibration at the present time
    task automatic begin_run();
        strobes = 0;
        first_strobe_ns = -1.0;
        ready_ns = -1.0;
        start_ns = $realtime;
        #0.001;
        if (unknown_outputs()) fail("unknown output at the start of a calibration");
        if (on !== 1'b1) fail("ON low after the start");
        if (diven !== 1'b1) fail("DIVEN low after the start");
        if (fast !== 1'b1) fail("FAST low after the start");
        if (mute !== 1'b1) fail("MUTE low after the start");
        if (ready !== 1'b0) fail("READY high after the start");
    endtask

    // Raise EN with the clock of one DIVSEL setting
    task automatic enable(input string name, input logic select, input real period);
        label = name;
        divsel = select;
        period_ns = period;
        en = 1'b1;
        begin_run();
    endtask

    // Wait for READY and check the search's timing, codes and residuals
    task automatic finish_run();
        real periods;
        real residual;
        real step;

        for (int period = 0; period < MAX_PERIODS && ready !== 1'b1; period++)
            #(period_ns);
        if (ready !== 1'b1) begin
            fail($sformatf("READY did not rise within %0d periods", MAX_PERIODS));
            return;
        end

        // Check the timing from the start
        periods = divsel ? 8.5 : 9.5;
        if (magnitude(ready_ns - start_ns - periods * period_ns) > EDGE_NS)
            fail($sformatf("READY %0.3f ns after the start, expected %0.1f periods (%0.3f ns)",
                           ready_ns - start_ns, periods, periods * period_ns));
        if (first_strobe_ns < 0.0)
            fail("no strobe");
        else if (first_strobe_ns - start_ns < FIRST_STROBE_NS)
            fail($sformatf("first strobe %0.3f ns after the start, under %0.0f ns",
                           first_strobe_ns - start_ns, FIRST_STROBE_NS));
        if (strobes != STROBES) fail($sformatf("%0d strobes, expected %0d", strobes, STROBES));

        // Check the idle state two periods after READY
        #(2.0 * period_ns);
        if (unknown_outputs()) fail("unknown output after READY");
        if (mute !== 1'b0) fail("MUTE high after READY");
        if (cmpen !== 1'b0) fail("CMPEN high after READY");
        if (diven !== 1'b0) fail("DIVEN high after READY");
        if (loen !== 1'b1) fail("LOEN low after READY");
        if (fast !== 1'b0) fail("FAST high after READY");
        if (on !== 1'b1) fail("ON low after READY");
        if (ready !== 1'b1) fail("READY fell without EN low or PD high");

        // Check the codes, and the outputs with the half unit on
        if (daci !== expected[0]) fail($sformatf("DACI %0d, expected %0d", daci, expected[0]));
        if (dacq !== expected[1]) fail($sformatf("DACQ %0d, expected %0d", dacq, expected[1]));
        for (int channel = 0; channel < 2; channel++) begin
            residual = output_v(channel, expected[channel], 1'b0) - cmp[channel];
            if (channel == 0 && magnitude(channel_i.v_out() - cmp[0] - residual) > MODEL_V)
                fail($sformatf("I output %0.4f mV, expected %0.4f mV with the half unit on",
                               1e3 * channel_i.v_out(), 1e3 * (residual + cmp[0])));
            if (channel == 1 && magnitude(channel_q.v_out() - cmp[1] - residual) > MODEL_V)
                fail($sformatf("Q output %0.4f mV, expected %0.4f mV with the half unit on",
                               1e3 * channel_q.v_out(), 1e3 * (residual + cmp[1])));

            // Check the residual against half the code's own step either side, within the DAC's range
            if (output_v(channel, 0, 1'b1) <= cmp[channel]
                && output_v(channel, 63, 1'b1) + lsb[channel] > cmp[channel]) begin
                step = expected[channel] == 63 ? lsb[channel]
                     : output_v(channel, expected[channel] + 1, 1'b1) - output_v(channel, expected[channel], 1'b1);
                if (residual > half[channel] || residual <= half[channel] - step)
                    fail($sformatf("channel %0d residual %0.4f mV outside %0.4f to %0.4f mV",
                                   channel, 1e3 * residual, 1e3 * (half[channel] - step), 1e3 * half[channel]));
            end
        end

        runs++;
        $display("%s: DACI %0d DACQ %0d, first strobe %0.3f ns, READY %0.2f periods, residual I %0.3f Q %0.3f mV",
                 label, daci, dacq, first_strobe_ns - start_ns, (ready_ns - start_ns) / period_ns,
                 1e3 * (channel_i.v_out() - cmp[0]), 1e3 * (channel_q.v_out() - cmp[1]));
    endtask

    // Drop EN and check that the codes stay while it is low
    task automatic disable_enable(input real low_ns);
        logic [5:0] kept_i, kept_q;
        kept_i = daci;
        kept_q = dacq;
        en = 1'b0;
        #0.001;
        if (unknown_outputs()) fail("unknown output with EN low");
        if (ready !== 1'b0) fail("READY high with EN low");
        if (on !== 1'b0) fail("ON high with EN low");
        if (diven !== 1'b0) fail("DIVEN high with EN low");
        if (mute !== 1'b0) fail("MUTE high with EN low");
        if (cmpen !== 1'b0) fail("CMPEN high with EN low");
        if (daci !== kept_i || dacq !== kept_q)
            fail($sformatf("codes %0d %0d at EN low, were %0d %0d", daci, dacq, kept_i, kept_q));
        #(low_ns);
        if (daci !== kept_i || dacq !== kept_q)
            fail($sformatf("codes %0d %0d after EN low, were %0d %0d", daci, dacq, kept_i, kept_q));
        if (ready !== 1'b0) fail("READY high with EN low");
    endtask

    // Raise PD with EN high and check the reset to mid-scale
    task automatic pulse_pd();
        pd = 1'b1;
        #0.001;
        if (unknown_outputs()) fail("unknown output with PD high");
        if (daci !== MID_SCALE || dacq !== MID_SCALE)
            fail($sformatf("codes %0d %0d with PD high, expected mid-scale", daci, dacq));
        if (ready !== 1'b0) fail("READY high with PD high");
        if (on !== 1'b0) fail("ON high with PD high");
        if (diven !== 1'b0) fail("DIVEN high with PD high");
        if (cmpen !== 1'b0) fail("CMPEN high with PD high");
        #(PD_PULSE_NS);
        pd = 1'b0;
        begin_run();
    endtask

    // Time within one bit's trial, a quarter period into its high or its low phase
    // The trial of bit 5 starts on the fourth rising edge with DIVSEL low and on the third with it high.
    function automatic real bit_time_ns(input int bit_index, input bit in_low_phase);
        return start_ns + ((divsel ? 2.5 : 3.5) + (5 - bit_index) + (in_low_phase ? 0.75 : 0.25)) * period_ns;
    endfunction

    // Offset that puts the threshold a number of LSBs above the mid-scale output
    function automatic real offset_v(input int channel, input real lsbs);
        return cmp[channel] - lsbs * lsb[channel];
    endfunction

    initial begin
        logic settings_select [0:3];
        real  settings_period [0:3];
        real  wait_ns;
        int   position;

        settings_select = '{1'b0, 1'b0, 1'b1, 1'b1};
        settings_period = '{LOW_SHORT_NS, LOW_LONG_NS, HIGH_SHORT_NS, HIGH_LONG_NS};
        load_channels();

        // Power up with PD high
        // The pins are driven after time zero, so the asynchronous clears see an edge.
        #1;
        pd = 1'b1;
        en = 1'b0;
        divsel = 1'b0;
        #100;
        if (unknown_outputs()) fail("unknown output at power-up with PD high");
        if (daci !== MID_SCALE || dacq !== MID_SCALE)
            fail($sformatf("codes %0d %0d at power-up, expected mid-scale", daci, dacq));
        if (ready !== 1'b0 || on !== 1'b0 || diven !== 1'b0 || cmpen !== 1'b0 || mute !== 1'b0)
            fail("sequencer not idle at power-up with PD high");
        $display("power-up with PD high: DACI %0d DACQ %0d", daci, dacq);

        // EN while PD is high, then PD released
        label = "EN while PD high";
        set_offsets(offset_v(0, 10.3), offset_v(1, -7.5));
        en = 1'b1;
        #(HOLD_NS);
        if (on !== 1'b0 || diven !== 1'b0 || ready !== 1'b0) fail("sequencer ran with PD high");
        if (daci !== MID_SCALE || dacq !== MID_SCALE) fail("codes moved with PD high");
        if (strobes != 0) fail("strobe with PD high");
        pd = 1'b0;
        begin_run();
        finish_run();

        // Sweep both channels across and beyond the DAC's range, at each end of both clock bands
        for (int step = 0; step < 74; step++) begin
            position = step < 72 ? step - 36 : (step == 72 ? -100 : 100);
            disable_enable(HOLD_NS);
            set_offsets(offset_v(0, position + 0.3), offset_v(1, -position - 1 + 0.5));
            enable($sformatf("sweep %0d, DIVSEL %0d, %0.1f ns", step, settings_select[step % 4],
                             settings_period[step % 4]),
                   settings_select[step % 4], settings_period[step % 4]);
            finish_run();
        end

        // EN 1-0-1 after READY, with new offsets while EN is low
        disable_enable(HOLD_NS);
        set_offsets(offset_v(0, -14.3), offset_v(1, 21.5));
        enable("first of EN 1-0-1", 1'b0, LOW_SHORT_NS);
        finish_run();
        disable_enable(HOLD_NS);
        set_offsets(offset_v(0, 6.3), offset_v(1, -3.5));
        enable("second of EN 1-0-1", 1'b0, LOW_SHORT_NS);
        finish_run();

        // EN low at each bit, in the high and the low phase of its trial, then a full calibration
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            for (int phase = 0; phase < 2; phase++) begin
                disable_enable(HOLD_NS);
                set_offsets(offset_v(0, 4.3 - 3 * bit_index), offset_v(1, 2 * bit_index - 9.5));
                enable($sformatf("EN low at bit %0d, %s phase", bit_index, phase ? "low" : "high"),
                       phase[0], phase ? LOW_SHORT_NS : HIGH_SHORT_NS);
                wait_ns = bit_time_ns(bit_index, phase[0]) - $realtime;
                #(wait_ns);
                if (daci !== trial_code(expected[0], bit_index) || dacq !== trial_code(expected[1], bit_index))
                    fail($sformatf("codes %0d %0d before EN low, expected the trial of bit %0d",
                                   daci, dacq, bit_index));
                disable_enable(HOLD_NS);
                if (daci !== trial_code(expected[0], bit_index) || dacq !== trial_code(expected[1], bit_index))
                    fail("codes not kept with EN low during the search");
                if (strobes != 5 - bit_index + phase)
                    fail($sformatf("%0d strobes before EN low at bit %0d", strobes, bit_index));
                $display("%s: DACI %0d DACQ %0d kept after %0d strobes", label, daci, dacq, strobes);
                set_offsets(offset_v(0, 1.3 + 2 * bit_index), offset_v(1, -4.5 - 3 * bit_index));
                enable($sformatf("calibration after EN low at bit %0d, %s phase", bit_index,
                                 phase ? "low" : "high"), 1'b0, LOW_LONG_NS);
                finish_run();
            end
        end

        // PD pulse with EN high after READY
        disable_enable(HOLD_NS);
        set_offsets(offset_v(0, 17.3), offset_v(1, -25.5));
        enable("before PD after READY", 1'b0, LOW_SHORT_NS);
        finish_run();
        label = "PD after READY";
        set_offsets(offset_v(0, -8.3), offset_v(1, 12.5));
        pulse_pd();
        finish_run();

        // PD pulse with EN high at each bit of the search
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            disable_enable(HOLD_NS);
            set_offsets(offset_v(0, 3 * bit_index - 8.7), offset_v(1, 9.5 - 2 * bit_index));
            enable($sformatf("before PD at bit %0d", bit_index), bit_index % 2,
                   bit_index % 2 ? HIGH_SHORT_NS : LOW_SHORT_NS);
            wait_ns = bit_time_ns(bit_index, bit_index % 2 == 0) - $realtime;
            #(wait_ns);
            label = $sformatf("PD at bit %0d", bit_index);
            $display("%s: PD raised at DACI %0d DACQ %0d after %0d strobes", label, daci, dacq, strobes);
            set_offsets(offset_v(0, 5.3 - bit_index), offset_v(1, bit_index - 11.5));
            pulse_pd();
            finish_run();
        end

        $display("%0d calibrations checked", runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
