// Vitra offset calibration sequencer

module vitra_cal (
    input  logic       CALCLK,
    input  logic       PD,
    input  logic       EN,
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

    // Step through settle, search and release
    // One settle step after the synchroniser puts the first strobe 3.5 periods after EN at the
    // earliest, which is 448 ns at the shortest CALCLK period (128 ns).
    always_ff @(posedge CALCLK or posedge clear) begin
        if (clear) begin
            settled   <= 1'b0;
            searching <= 1'b0;
            trial     <= 6'b000000;
            done      <= 1'b0;
        end else if (sync[1] && !done) begin
            if (!settled) begin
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
        end else if (run && sync[1] && settled && !done) begin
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

    // Release FAST one step before HOLD so the bias nodes recover before the first strobe
    assign FAST  = run & ~sync[1];
    assign LOEN  = ~(run & settled & ~done);
    assign MUTE  = run & ~done;
    assign DIVEN = run & ~done;
    assign READY = done;
    assign ON    = run;

endmodule
