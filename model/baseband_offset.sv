// Baseband offset path of one channel

// The output offset follows the DAC code through the measured bit weights. The half unit adds
// its share only while MUTE is low, and the comparator decides on the rising edge of its strobe.
//
//   v_out    = v_search + sum over k of (code[k] - mid[k]) * weight[k] + (mute ? 0 : v_half)
//   decision = v_out > v_cmp
//
// v_search is the output at mid-scale with the mute switch closed, as during the search, and
// v_cmp is the comparator's input offset. Every value is in volts.

module baseband_offset (
    input  logic [5:0] code,
    input  logic       mute,
    input  logic       strobe,
    output logic       decision
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    real v_search = 0.0;
    real v_half   = 0.0;
    real v_cmp    = 0.0;
    real weight [0:5];

    initial begin
        for (int k = 0; k < 6; k++) weight[k] = 0.0;
        decision = 1'b0;
    end

    // Output offset at the present code and mute state
    function automatic real v_out();
        real sum;
        sum = v_search + (mute ? 0.0 : v_half);
        for (int k = 0; k < 6; k++)
            sum = sum + (real'(code[k]) - real'(MID_SCALE[k])) * weight[k];
        return sum;
    endfunction

    // Strobe the comparator
    always @(posedge strobe) decision <= (v_out() > v_cmp);

endmodule
