// Receive-path model at one corner

// Every parameter comes from plusargs that the model915 bench measured on the transistors.

module model915;
    import complex_math::*;

    rx_path path ();

    initial begin
        path.load();
        $display("r_series_ohm = %.6g", path.r_series());
        $display("r_parallel_ohm = %.6g", path.r_parallel());
        $display("c_parallel_pf = %.6g", 1e12 * path.c_parallel());
        $display("l_parallel_nh = %.6g", 1e9 * path.l_parallel());
        $display("tau_tank_ns = %.6g", 1e9 * path.tau_tank());
        $display("input_ratio = %.6f", path.input_ratio(path.parameter_value("f_offset")));
        $display("model_gain_db = %.6f", db20(path.gain(path.parameter_value("f_offset"))));

        // Print gain and S11 against the RF offset for the datasheet
        if ($test$plusargs("curve"))
            for (int offset = -60; offset <= 60; offset++)
                if (offset != 0)
                    $display("curve %0d %.4f %.4f", offset, db20(path.gain(1e6 * offset)), path.s11_db(1e6 * offset));
        $finish;
    end

endmodule
