// Receive path of the 4-path front-end

// One switch's conductance over an LO period, g(t), has the Fourier coefficients g[m]. Path k
// runs a quarter period after path k-1, so the four paths take from the RF voltage across the
// network, v[n] = vi[n] - vo[n] at n fLO + offset, only the harmonics n = 1, -3, 5, -7, 9, -11.
// Averaged over a period, path 1's capacitor voltage vc follows
//
//     yb vc = sum over m of g[-m] v[m] - g[0] vc                                   (baseband)
//
// where yb is the B node's baseband admittance (bank, wiring and buffer input). The paths draw
// from RFIN into OUT the current
//
//     i[n] = 4 sum over m of g[n-m] v[m] - 4 g[n] vc                               (network)
//
// and the Gm stage, the two-port y[n] of the path with every switch off, closes each harmonic
// with the source r_source at RFIN:
//
//     (vi[n] - vs[n]) / r_source + y11[n] vi[n] + y12[n] vo[n] + i[n] = 0
//     y21[n] vi[n] + y22[n] vo[n] - i[n] = 0
//
// With only n = 1 kept and g[0] + yb - |g[1]|^2 / g[0] written as the tank's loss, the network is
// a series resistance 1 / (4 g[0]) and a parallel RLC at fLO. The higher harmonics see the Gm
// stage's capacitances rather than a short, which lifts the tank's resistance, so the model keeps
// them. The B nodes of one channel differ by 2 vc, and the buffer adds its gain a0, the high-pass
// corner ph of its coupling capacitors and its poles p1 and p2. Gain is the differential output
// over half the source EMF.

module rx_path;
    import complex_math::*;

    localparam int PATHS = 4;
    localparam int HARMONICS = 6;
    localparam int FOURIER = 2 * (2 * HARMONICS - 1);
    localparam int UNKNOWNS = 2 * HARMONICS + 1;

    real f_lo = 0.0;
    real r_source = 50.0;
    real gb = 0.0;
    real cb = 0.0;
    real a0 = 0.0;
    real ph = 0.0;
    real p1 = 0.0;
    real p2 = 0.0;
    complex_t g [0:FOURIER];
    complex_t y11 [0:HARMONICS-1];
    complex_t y12 [0:HARMONICS-1];
    complex_t y21 [0:HARMONICS-1];
    complex_t y22 [0:HARMONICS-1];

    complex_t matrix [0:UNKNOWNS-1][0:UNKNOWNS];
    complex_t solution [0:UNKNOWNS-1];

    // Harmonic of the k-th kept term: 1, -3, 5, -7, 9, -11
    function automatic int harmonic(input int k);
        return (k % 2 == 0) ? 2 * k + 1 : -(2 * k + 1);
    endfunction

    // Fourier coefficient of the conductance, negative orders as conjugates
    function automatic complex_t conductance(input int m);
        if (m >= 0) return g[m];
        return cx(re(g[-m]), -im(g[-m]));
    endfunction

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
        offset   = parameter_value("f_offset");
        gb       = parameter_value("yb_re");
        cb       = parameter_value("yb_im") / (2.0 * PI * offset);
        a0       = parameter_value("buffer_gain");
        ph       = parameter_value("buffer_corner");
        p1       = parameter_value("buffer_pole1");
        p2       = parameter_value("buffer_pole2");
        for (int m = 0; m <= FOURIER; m++)
            g[m] = cx(parameter_value($sformatf("g%0d_re", m)), parameter_value($sformatf("g%0d_im", m)));
        for (int k = 0; k < HARMONICS; k++) begin
            y11[k] = cx(parameter_value($sformatf("y11_%0d_re", k)), parameter_value($sformatf("y11_%0d_im", k)));
            y12[k] = cx(parameter_value($sformatf("y12_%0d_re", k)), parameter_value($sformatf("y12_%0d_im", k)));
            y21[k] = cx(parameter_value($sformatf("y21_%0d_re", k)), parameter_value($sformatf("y21_%0d_im", k)));
            y22[k] = cx(parameter_value($sformatf("y22_%0d_re", k)), parameter_value($sformatf("y22_%0d_im", k)));
        end
    endtask

    // Fundamental-only tank: series resistance and parallel RLC at fLO
    function automatic real r_series();
        return 1.0 / (PATHS * re(g[0]));
    endfunction

    function automatic real r_parallel();
        real mean, fundamental;
        mean = re(g[0]);
        fundamental = magnitude(g[1]);
        return (fundamental * fundamental / mean) / (PATHS * mean * (mean + gb - fundamental * fundamental / mean));
    endfunction

    function automatic real c_parallel();
        return PATHS * re(g[0]) * re(g[0]) * cb / (2.0 * magnitude(g[1]) * magnitude(g[1]));
    endfunction

    function automatic real l_parallel();
        real w_lo;
        w_lo = 2.0 * PI * f_lo;
        return 1.0 / (w_lo * w_lo * c_parallel());
    endfunction

    // Buffer gain with its coupling corner and two poles at the baseband frequency
    function automatic complex_t buffer(input real f_baseband);
        complex_t coupling;
        coupling = div(cx(0.0, f_baseband / ph), cx(1.0, f_baseband / ph));
        return div(mul(cx(a0, 0.0), coupling), mul(cx(1.0, f_baseband / p1), cx(1.0, f_baseband / p2)));
    endfunction

    // Add value to the matrix entry of row and column
    function automatic void stamp(input int row, input int column, input complex_t value);
        matrix[row][column] = add(matrix[row][column], value);
    endfunction

    // Solve the harmonics and vc for a unit source EMF at offset
    // Unknowns are vi[k] at 2k, vo[k] at 2k+1 and vc last. The source term is the last column.
    function automatic void solve_harmonics(input real offset);
        int last, pivot;
        complex_t factor, swap;
        last = UNKNOWNS - 1;
        for (int row = 0; row < UNKNOWNS; row++)
            for (int column = 0; column <= UNKNOWNS; column++)
                matrix[row][column] = cx(0.0, 0.0);

        for (int k = 0; k < HARMONICS; k++) begin
            stamp(2 * k, 2 * k, add(cx(1.0 / r_source, 0.0), y11[k]));
            stamp(2 * k, 2 * k + 1, y12[k]);
            stamp(2 * k + 1, 2 * k, y21[k]);
            stamp(2 * k + 1, 2 * k + 1, y22[k]);
            for (int j = 0; j < HARMONICS; j++) begin
                factor = mul(cx(PATHS, 0.0), conductance(harmonic(k) - harmonic(j)));
                stamp(2 * k, 2 * j, factor);
                stamp(2 * k, 2 * j + 1, sub(cx(0.0, 0.0), factor));
                stamp(2 * k + 1, 2 * j, sub(cx(0.0, 0.0), factor));
                stamp(2 * k + 1, 2 * j + 1, factor);
            end
            factor = mul(cx(PATHS, 0.0), conductance(harmonic(k)));
            stamp(2 * k, last, sub(cx(0.0, 0.0), factor));
            stamp(2 * k + 1, last, factor);
            stamp(2 * k, UNKNOWNS, cx(harmonic(k) == 1 ? 1.0 / r_source : 0.0, 0.0));
        end
        for (int j = 0; j < HARMONICS; j++) begin
            stamp(last, 2 * j, sub(cx(0.0, 0.0), conductance(-harmonic(j))));
            stamp(last, 2 * j + 1, conductance(-harmonic(j)));
        end
        stamp(last, last, add(conductance(0), cx(gb, 2.0 * PI * offset * cb)));

        // Gaussian elimination with partial pivoting
        for (int column = 0; column < UNKNOWNS; column++) begin
            pivot = column;
            for (int row = column + 1; row < UNKNOWNS; row++)
                if (magnitude(matrix[row][column]) > magnitude(matrix[pivot][column])) pivot = row;
            for (int entry = 0; entry <= UNKNOWNS; entry++) begin
                swap = matrix[column][entry];
                matrix[column][entry] = matrix[pivot][entry];
                matrix[pivot][entry] = swap;
            end
            for (int row = column + 1; row < UNKNOWNS; row++) begin
                factor = div(matrix[row][column], matrix[column][column]);
                for (int entry = column; entry <= UNKNOWNS; entry++)
                    matrix[row][entry] = sub(matrix[row][entry], mul(factor, matrix[column][entry]));
            end
        end
        for (int row = UNKNOWNS - 1; row >= 0; row--) begin
            solution[row] = matrix[row][UNKNOWNS];
            for (int column = row + 1; column < UNKNOWNS; column++)
                solution[row] = sub(solution[row], mul(matrix[row][column], solution[column]));
            solution[row] = div(solution[row], matrix[row][row]);
        end
    endfunction

    // B-node difference of one channel over half the source EMF, RF at f_lo + offset
    function automatic complex_t b_difference(input real offset);
        solve_harmonics(offset);
        return mul(cx(2.0 / 0.5, 0.0), solution[UNKNOWNS - 1]);
    endfunction

    // Differential baseband gain, RF at f_lo + offset
    function automatic real gain(input real offset);
        return magnitude(mul(b_difference(offset), buffer(offset)));
    endfunction

    // RFIN over the source EMF, for the input match
    function automatic real input_ratio(input real offset);
        solve_harmonics(offset);
        return magnitude(solution[0]);
    endfunction

    // S11 against r_source, from RFIN = vs (1 + s11) / 2
    function automatic real s11_db(input real offset);
        solve_harmonics(offset);
        return db20(magnitude(sub(mul(cx(2.0, 0.0), solution[0]), cx(1.0, 0.0))));
    endfunction

    // Envelope time constant of the tank, from the -3 dB offset of the B-node difference
    function automatic real tau_tank();
        real low, high, middle, reference;
        reference = magnitude(b_difference(1e4));
        low = 1e4;
        high = 1e9;
        middle = low;
        for (int step = 0; step < 60; step++) begin
            middle = $sqrt(low * high);
            if (magnitude(b_difference(middle)) > reference / $sqrt(2.0)) low = middle;
            else high = middle;
        end
        return 1.0 / (2.0 * PI * middle);
    endfunction

endmodule
