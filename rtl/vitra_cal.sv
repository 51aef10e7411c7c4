// Vitra offset calibration sequencer

module vitra_cal (
    input  logic       CALCLK,
    input  logic       PD,
    input  logic       EN,
    input  logic       DIVSEL,
    input  logic       CMPI,
    input  logic       CMPQ,
    output logic [5:0] DACI,
    output logic [5:0] DACQ,
    output logic       MUTE,
    output logic       FAST,
    output logic       LOEN,
    output logic       CMPEN,
    output logic       DIVEN,
    output logic       READY,
    output logic       ON
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       run;
    logic       clear;
    logic [1:0] sync;
    logic       settled;
    logic       armed;
    logic       searching;
    logic [5:0] trial;
    logic       done;

    // Clear the sequence on PD high or EN low
    assign run   = EN & ~PD;
    assign clear = ~run;

    // Synchronise the enable
    always_ff @(posedge CALCLK or posedge clear) begin
        if (clear) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};
    end

    // Skip the settle step above 500 MHz
    // With DIVSEL high the period is at least 133 ns, so the first strobe still comes 3 periods
    // (400 ns) after EN. With DIVSEL low one settle step puts it 4 periods (512 ns at 128 ns) after.
    assign armed = settled | DIVSEL;

    // Step through settle, search and release
    always_ff @(posedge CALCLK or posedge clear) begin
        if (clear) begin
            settled   <= 1'b0;
            searching <= 1'b0;
            trial     <= 6'b000000;
            done      <= 1'b0;
        end else if (sync[1] && !done) begin
            if (!armed) begin
                settled <= 1'b1;
            end else if (!searching) begin
                searching <= 1'b1;
                trial     <= 6'b100000;
            end else begin
                trial <= trial >> 1;
                if (trial[0]) done <= 1'b1;
            end
        end
    end

    // Decide the trial bit and try the next one
    // A high comparator means the output offset is positive, so the trial bit is dropped.
    // EN low keeps the codes and PD resets them to mid-scale.
    always_ff @(posedge CALCLK or posedge PD) begin
        if (PD) begin
            DACI <= MID_SCALE;
            DACQ <= MID_SCALE;
        end else if (run && sync[1] && armed && !done) begin
            if (!searching) begin
                DACI <= 6'b100000;
                DACQ <= 6'b100000;
            end else begin
                DACI <= (CMPI ? DACI & ~trial : DACI) | (trial >> 1);
                DACQ <= (CMPQ ? DACQ & ~trial : DACQ) | (trial >> 1);
            end
        end
    end

    // Strobe on the low phase of CALCLK
    // searching and done change only on the rising edge, while ~CALCLK is low, so CMPEN has no glitch.
    assign CMPEN = run & searching & ~done & ~CALCLK;

    // Release FAST with the synchroniser and hold the LO (LOEN low) once the search is armed
    // With DIVSEL low the settle step puts one period between them, so the bias nodes recover
    // with the LO running. With DIVSEL high both happen at once, 1.5 periods before the first strobe.
    assign FAST  = run & ~sync[1];
    assign LOEN  = ~(run & sync[1] & armed & ~done);
    assign MUTE  = run & ~done;
    assign DIVEN = run & ~done;
    assign READY = done;
    assign ON    = run;

endmodule
