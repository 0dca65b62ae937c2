// -----------------------------------------------------------------------------
// mirror_tb.sv   PS and ND zaps of the esd_pad model side by side
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module mirror_tb;

    localparam real STEP = 1e-12;

    real  v_source, r_source, zap_v;
    logic zap, nd_low, nd_high;
    real  ps_pad, ps_rail, nd_pad, nd_rail;

    esd_pad_model #(.STEP(STEP)) ps (
        .v_source (v_source),
        .r_source (r_source),
        .zap      (zap),
        .zap_nd   (nd_low),
        .zap_v    (zap_v),
        .v_pad    (ps_pad),
        .v_rail   (ps_rail)
    );

    esd_pad_model #(.STEP(STEP)) nd (
        .v_source (v_source),
        .r_source (r_source),
        .zap      (zap),
        .zap_nd   (nd_high),
        .zap_v    (zap_v),
        .v_pad    (nd_pad),
        .v_rail   (nd_rail)
    );

    real level, until_ns, pad_error, rail_error, ps_peak, nd_peak;
    int  samples;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        v_source = 0.0;
        r_source = 1.0;
        zap      = 0;
        nd_low   = 0;
        nd_high  = 1;
        zap_v    = 0.0;

        if (!$value$plusargs("zap_v=%f", level) || !$value$plusargs("until_ns=%f", until_ns))
            $fatal(1, "mirror_tb: +zap_v and +until_ns needed");

        #(0.5 * STEP * 1s);
        zap_v = level;
        zap   = 1;

        // every step compared
        pad_error  = 0.0;
        rail_error = 0.0;
        ps_peak    = 0.0;
        nd_peak    = 0.0;
        samples    = $rtoi(until_ns * 1e-9 / STEP + 0.5);
        repeat (samples) begin
            #(STEP * 1s);
            if (magnitude(ps_pad + nd_pad) > pad_error)
                pad_error = magnitude(ps_pad + nd_pad);
            if (magnitude(ps_rail - nd_rail) > rail_error)
                rail_error = magnitude(ps_rail - nd_rail);
            if (ps_pad > ps_peak)
                ps_peak = ps_pad;
            if (-nd_pad > nd_peak)
                nd_peak = -nd_pad;
        end

        $display("pad_error_v = %.6e", pad_error);
        $display("rail_error_v = %.6e", rail_error);
        $display("ps_peak_v = %.6f", ps_peak);
        $display("nd_peak_v = %.6f", nd_peak);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
