// Calibration search on the offset model

// vitra_cal runs its search against the offset model of both channels. Every parameter comes
// from plusargs that the offset bench measured on the transistors of one mismatch sample.
// CALCLK runs while DIVEN is high and starts from its reset state, as cal_div does.

`timescale 1ns/1ps

module offset_search;

    localparam int MAX_PERIODS = 20;

    logic       calclk = 1'b0;
    logic       pd;
    logic       en;
    logic       cmpi, cmpq;
    logic [5:0] daci, dacq;
    logic       mute, fast, loen, cmpen, diven, ready, on;

    real period_ns = 147.8;
    real enable_ns;

    vitra_cal cal (
        .CALCLK(calclk), .PD(pd), .EN(en), .DIVSEL(1'b0), .CMPI(cmpi), .CMPQ(cmpq),
        .DACI(daci), .DACQ(dacq), .MUTE(mute), .FAST(fast), .LOEN(loen),
        .CMPEN(cmpen), .DIVEN(diven), .READY(ready), .ON(on)
    );

    baseband_offset channel_i (.code(daci), .mute(mute), .strobe(cmpen), .decision(cmpi));
    baseband_offset channel_q (.code(dacq), .mute(mute), .strobe(cmpen), .decision(cmpq));

    // Read one parameter, or stop
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("missing plusarg +%s", name);
            $fatal(1);
        end
        return value;
    endfunction

    // Load both channels
    initial begin
        period_ns = parameter_value("period_ns");
        channel_i.v_search = parameter_value("i_search");
        channel_i.v_half   = parameter_value("i_half");
        channel_i.v_cmp    = parameter_value("i_cmp");
        channel_q.v_search = parameter_value("q_search");
        channel_q.v_half   = parameter_value("q_half");
        channel_q.v_cmp    = parameter_value("q_cmp");
        for (int k = 0; k < 6; k++) begin
            channel_i.weight[k] = parameter_value($sformatf("i_weight%0d", k));
            channel_q.weight[k] = parameter_value($sformatf("q_weight%0d", k));
        end
    end

    // Run the calibration clock from reset while DIVEN is high
    always begin
        wait (diven === 1'b1);
        #(period_ns / 2.0) calclk = diven;
        #(period_ns / 2.0) calclk = 1'b0;
    end

    // Power up with PD high, enable, and wait for READY
    // The pins are driven only after time zero, so the asynchronous clears see an edge.
    initial begin
        #1 pd = 1'b1;
        en = 1'b0;
        #100 pd = 1'b0;
        #100 en = 1'b1;
        enable_ns = $realtime;
        for (int period = 0; period < MAX_PERIODS && ready !== 1'b1; period++)
            #(period_ns);
        if (ready !== 1'b1) begin
            $display("READY did not rise within %0d periods", MAX_PERIODS);
            $fatal(1);
        end
        if ((^{daci, dacq, mute, fast, loen, cmpen, diven, on}) === 1'bx) begin
            $display("unknown output after READY: %b %b %b %b %b %b %b %b", daci, dacq, mute, fast, loen, cmpen, diven, on);
            $fatal(1);
        end
        #(period_ns);
        $display("code_i = %0d", daci);
        $display("code_q = %0d", dacq);
        $display("model_i_mv = %.6f", 1e3 * channel_i.v_out());
        $display("model_q_mv = %.6f", 1e3 * channel_q.v_out());
        $display("mute = %0d", mute);
        $finish;
    end

endmodule
