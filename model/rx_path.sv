// Receive path of the 4-path front-end

// Each switch's conductance over an LO period has the mean g0 and the fundamental g1. Averaged
// over a period, a path's capacitor voltage vc follows
//
//     yb vc = g1 (vi - vo) - g0 vc
//
// where yb = gb + j wo cb is the B node's baseband admittance at the offset wo (bank, wiring and
// buffer input). The four paths draw from RFIN into OUT a current that a series resistance and a
// parallel RLC at fLO carry:
//
//     rs = 1 / (4 g0)
//     rp = (g1^2 / g0) / (4 g0 (g0 + gb - g1^2 / g0))
//     cp = 4 g0^2 cb / (2 g1^2)
//     lp = 1 / (wlo^2 cp)
//
// The Gm stage is the two-port y of the path with every switch off, and the source is r_source.
// With yn = 1 / (rs + z_tank) the node equations at RFIN (vi) and OUT (vo) are
//
//     (1/r_source + y11 + yn) vi + (y12 - yn) vo = vs / r_source
//     (y21 - yn) vi + (y22 + yn) vo = 0
//
// The tank holds v_tank = (vi - vo) z_tank / (rs + z_tank), and the B nodes of one channel differ by
// 2 v_tank g0 / g1. The buffer adds its gain a0, the high-pass corner ph of its coupling
// capacitors and its poles p1 and p2. Gain is the differential output over half the source EMF.

module rx_path;
    import complex_math::*;

    localparam int PATHS = 4;

    real f_lo = 0.0;
    real r_source = 50.0;
    real g0 = 0.0;
    real g1 = 0.0;
    real gb = 0.0;
    real cb = 0.0;
    real a0 = 0.0;
    real ph = 0.0;
    real p1 = 0.0;
    real p2 = 0.0;
    complex_t y11, y12, y21, y22;

    // Read one parameter, or stop
    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("missing plusarg +%s", name);
            $fatal(1);
        end
        return value;
    endfunction

    // Load the parameters that the block runs measured
    // cb follows from the B node's susceptance at the offset where it was measured.
    task automatic load();
        real offset;
        f_lo     = parameter_value("f_lo");
        r_source = parameter_value("r_source");
        g0       = parameter_value("g0");
        g1       = parameter_value("g1");
        offset   = parameter_value("f_offset");
        gb       = parameter_value("yb_re");
        cb       = parameter_value("yb_im") / (2.0 * PI * offset);
        a0       = parameter_value("buffer_gain");
        ph       = parameter_value("buffer_corner");
        p1       = parameter_value("buffer_pole1");
        p2       = parameter_value("buffer_pole2");
        y11      = cx(parameter_value("y11_re"), parameter_value("y11_im"));
        y12      = cx(parameter_value("y12_re"), parameter_value("y12_im"));
        y21      = cx(parameter_value("y21_re"), parameter_value("y21_im"));
        y22      = cx(parameter_value("y22_re"), parameter_value("y22_im"));
    endtask

    // Series resistance and tank of the four paths
    function automatic real r_series();
        return 1.0 / (PATHS * g0);
    endfunction

    function automatic real r_parallel();
        return (g1 * g1 / g0) / (PATHS * g0 * (g0 + gb - g1 * g1 / g0));
    endfunction

    function automatic real c_parallel();
        return PATHS * g0 * g0 * cb / (2.0 * g1 * g1);
    endfunction

    function automatic real l_parallel();
        real w_lo;
        w_lo = 2.0 * PI * f_lo;
        return 1.0 / (w_lo * w_lo * c_parallel());
    endfunction

    function automatic complex_t z_tank(input real f);
        real w;
        w = 2.0 * PI * f;
        return inv(cx(1.0 / r_parallel(), w * c_parallel() - 1.0 / (w * l_parallel())));
    endfunction

    // Buffer gain with its coupling corner and two poles at the baseband frequency
    function automatic complex_t buffer(input real f_baseband);
        complex_t coupling;
        coupling = div(cx(0.0, f_baseband / ph), cx(1.0, f_baseband / ph));
        return div(mul(cx(a0, 0.0), coupling), mul(cx(1.0, f_baseband / p1), cx(1.0, f_baseband / p2)));
    endfunction

    // B-node difference of one channel over half the source EMF, RF at f_lo + offset
    function automatic complex_t b_difference(input real offset);
        complex_t z_path, yn, a11, a12, a21, a22, det, vi, vo, v_tank;
        real vs;
        vs = 1.0;
        z_path = add(cx(r_series(), 0.0), z_tank(f_lo + offset));
        yn = inv(z_path);

        a11 = add(cx(1.0 / r_source, 0.0), add(y11, yn));
        a12 = sub(y12, yn);
        a21 = sub(y21, yn);
        a22 = add(y22, yn);
        det = sub(mul(a11, a22), mul(a12, a21));
        vi = div(mul(cx(vs / r_source, 0.0), a22), det);
        vo = div(mul(cx(-vs / r_source, 0.0), a21), det);

        v_tank = div(mul(sub(vi, vo), z_tank(f_lo + offset)), z_path);
        return mul(cx(2.0 * g0 / g1 / (vs / 2.0), 0.0), v_tank);
    endfunction

    // Differential baseband gain, RF at f_lo + offset
    function automatic real gain(input real offset);
        return magnitude(mul(b_difference(offset), buffer(offset)));
    endfunction

    // Envelope time constant of the tank, from the -3 dB offset of the B-node difference
    function automatic real tau_tank();
        real low, high, middle, reference;
        reference = magnitude(b_difference(1e4));
        low = 1e4;
        high = 1e9;
        for (int step = 0; step < 60; step++) begin
            middle = $sqrt(low * high);
            if (magnitude(b_difference(middle)) > reference / $sqrt(2.0)) low = middle;
            else high = middle;
        end
        return 1.0 / (2.0 * PI * middle);
    endfunction

endmodule
