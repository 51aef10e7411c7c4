// Complex arithmetic on reals

// A complex value is two IEEE doubles packed in one vector, because Icarus has no unpacked structs.

package complex_math;

    typedef struct packed {
        logic [63:0] re;
        logic [63:0] im;
    } complex_t;

    localparam real PI = 3.14159265358979;

    function automatic complex_t cx(input real re, input real im);
        cx.re = $realtobits(re);
        cx.im = $realtobits(im);
    endfunction

    function automatic real re(input complex_t z);
        return $bitstoreal(z.re);
    endfunction

    function automatic real im(input complex_t z);
        return $bitstoreal(z.im);
    endfunction

    function automatic complex_t add(input complex_t a, input complex_t b);
        return cx(re(a) + re(b), im(a) + im(b));
    endfunction

    function automatic complex_t sub(input complex_t a, input complex_t b);
        return cx(re(a) - re(b), im(a) - im(b));
    endfunction

    function automatic complex_t mul(input complex_t a, input complex_t b);
        return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
    endfunction

    function automatic complex_t div(input complex_t a, input complex_t b);
        real norm;
        norm = re(b) * re(b) + im(b) * im(b);
        return cx((re(a) * re(b) + im(a) * im(b)) / norm, (im(a) * re(b) - re(a) * im(b)) / norm);
    endfunction

    function automatic complex_t inv(input complex_t z);
        return div(cx(1.0, 0.0), z);
    endfunction

    function automatic real magnitude(input complex_t z);
        return $sqrt(re(z) * re(z) + im(z) * im(z));
    endfunction

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

endpackage
