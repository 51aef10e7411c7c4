// Reset test of the calibration sequencer

`timescale 1ns/1ps

module reset_test;

    localparam int  MID_SCALE   = 32;
    localparam int  MAX_PERIODS = 20;
    localparam real PERIOD_NS   = 64e3 / 500.0;
    localparam real SETTLE_NS   = 1000.0;

    logic       calclk = 1'b0;
    logic       pd, en, divsel;
    logic       cmpi, cmpq;
    logic [5:0] daci, dacq;
    logic       mute, fast, loen, cmpen, diven, ready, on;

    string label = "power-up with PD high";
    int    failures = 0;

    vitra_cal cal (
        .CALCLK(calclk), .PD(pd), .EN(en), .DIVSEL(divsel), .CMPI(cmpi), .CMPQ(cmpq),
        .DACI(daci), .DACQ(dacq), .MUTE(mute), .FAST(fast), .LOEN(loen),
        .CMPEN(cmpen), .DIVEN(diven), .READY(ready), .ON(on)
    );

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s (at %0.3f ns)", label, what, $realtime);
    endtask

    // Check every output for X or Z
    // Any X or Z bit turns the parity unknown.
    task automatic check_known(input string when);
        if ((^{daci, dacq, mute, fast, loen, cmpen, diven, ready, on}) === 1'bx)
            fail($sformatf("unknown output %s: DACI %b DACQ %b, MUTE FAST LOEN CMPEN DIVEN READY ON %b",
                           when, daci, dacq, {mute, fast, loen, cmpen, diven, ready, on}));
    endtask

    // Check the idle state that PD high or EN low forces
    task automatic check_idle(input string when);
        check_known(when);
        if (ready !== 1'b0 || on !== 1'b0 || diven !== 1'b0 || cmpen !== 1'b0 || mute !== 1'b0 || fast !== 1'b0
            || loen !== 1'b1)
            fail($sformatf("sequencer not idle %s", when));
    endtask

    task automatic check_mid_scale(input string when);
        if (daci !== MID_SCALE || dacq !== MID_SCALE)
            fail($sformatf("codes %0d %0d %s, expected mid-scale", daci, dacq, when));
    endtask

    // Run CALCLK from reset while DIVEN is high
    always begin : divider
        wait (diven === 1'b1);
        forever begin
            #(PERIOD_NS / 2.0) calclk = 1'b1;
            #(PERIOD_NS / 2.0) calclk = 1'b0;
        end
    end

    always @(negedge diven) begin
        disable divider;
        calclk = 1'b0;
    end

    // Fixed comparator pattern, changed on each strobe
    always @(posedge cmpen) begin
        cmpi <= ~cmpi;
        cmpq <= cmpq ^ cmpi;
    end

    // Run a search to READY from the present state
    task automatic search(input string name);
        label = name;
        cmpi = 1'b0;
        cmpq = 1'b1;
        en = 1'b1;
        for (int period = 0; period < MAX_PERIODS && ready !== 1'b1; period++)
            #(PERIOD_NS);
        if (ready !== 1'b1) fail($sformatf("READY did not rise within %0d periods", MAX_PERIODS));
        #(PERIOD_NS);
        check_known("after READY");
        $display("%s: DACI %0d DACQ %0d at READY", label, daci, dacq);
    endtask

    initial begin
        // Power up with PD high and EN low, the comparators and DIVSEL still unknown
        // The pins are driven after time zero, so the asynchronous clears see an edge.
        #1;
        pd = 1'b1;
        en = 1'b0;
        #1;
        check_idle("at power-up with PD high and EN low");
        check_mid_scale("at power-up with PD high");
        #(SETTLE_NS);
        check_idle("with PD high and EN low");
        check_mid_scale("with PD high");
        $display("%s: DACI %0d DACQ %0d", label, daci, dacq);

        // EN high while PD is still high
        label = "EN while PD high";
        divsel = 1'b0;
        en = 1'b1;
        #(SETTLE_NS);
        check_idle("with PD and EN high");
        check_mid_scale("with PD and EN high");
        $display("%s: DACI %0d DACQ %0d", label, daci, dacq);

        // PD released with EN low
        label = "PD released with EN low";
        en = 1'b0;
        #(SETTLE_NS);
        pd = 1'b0;
        #(SETTLE_NS);
        check_idle("with PD and EN low");
        check_mid_scale("after PD with EN low");
        $display("%s: DACI %0d DACQ %0d", label, daci, dacq);

        // EN low in the middle of a search
        search("first search");
        en = 1'b0;
        #(SETTLE_NS);
        label = "EN low during the search";
        en = 1'b1;
        #(6.25 * PERIOD_NS);
        en = 1'b0;
        #0.001;
        check_idle("right after EN low during the search");
        #(SETTLE_NS);
        check_idle("with EN low after the search");
        $display("%s: DACI %0d DACQ %0d kept", label, daci, dacq);

        // PD high in the middle of a search
        label = "PD high during the search";
        en = 1'b1;
        #(7.75 * PERIOD_NS);
        pd = 1'b1;
        #0.001;
        check_idle("right after PD high during the search");
        check_mid_scale("right after PD high");
        #(SETTLE_NS);
        check_idle("with PD high after the search");
        $display("%s: DACI %0d DACQ %0d", label, daci, dacq);
        pd = 1'b0;
        search("search after PD");

        // Power up again with PD low and EN low
        // EN low keeps the codes, so they stay unknown until the first search, and only the
        // sequencer's outputs are checked before it.
        label = "power-up with EN low and PD low";
        en = 1'bx;
        pd = 1'bx;
        cal.sync = 2'bxx;
        cal.settled = 1'bx;
        cal.searching = 1'bx;
        cal.trial = 6'bxxxxxx;
        cal.done = 1'bx;
        cal.DACI = 6'bxxxxxx;
        cal.DACQ = 6'bxxxxxx;
        #1;
        pd = 1'b0;
        en = 1'b0;
        #1;
        if ((^{mute, fast, loen, cmpen, diven, ready, on}) === 1'bx || ready !== 1'b0 || on !== 1'b0)
            fail("sequencer outputs unknown or not idle with EN low");
        $display("%s: sequencer idle, DACI %b DACQ %b", label, daci, dacq);
        search("first search after power-up with EN low");

        $display("reset test done");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
