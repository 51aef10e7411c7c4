// Co-simulation top of vitra_cal from reset

// vlnggen reorders ports, so the logic sees one input vector and one output vector.
// d_cosim lists a vector's bits from the most significant down, so the concatenations below
// read in the order of the instance's node lists.

module vitra_cal_run (
    input  wire [5:0]  pins_in,
    output wire [18:0] pins_out
);

    wire [5:0] daci;
    wire [5:0] dacq;
    wire mute, fast, loen, cmpen, diven, ready, on;

    vitra_cal cal (
        .CALCLK(pins_in[5]),
        .PD    (pins_in[4]),
        .EN    (pins_in[3]),
        .DIVSEL(pins_in[2]),
        .CMPI  (pins_in[1]),
        .CMPQ  (pins_in[0]),
        .DACI  (daci),
        .DACQ  (dacq),
        .MUTE  (mute),
        .FAST  (fast),
        .LOEN  (loen),
        .CMPEN (cmpen),
        .DIVEN (diven),
        .READY (ready),
        .ON    (on)
    );

    assign pins_out = {daci, dacq, mute, fast, loen, cmpen, diven, ready, on};

endmodule
