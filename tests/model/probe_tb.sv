// -----------------------------------------------------------------------------
// probe_tb.sv   step or zap of the esd_pad model, sampled in rows
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module probe_tb #(
    parameter bit HEAVY_PACKAGE = 0
);

    localparam real STEP = 1e-12;

    real  v_source, r_source, zap_v;
    logic zap, zap_nd;
    real  v_pad, v_rail;

    // The heavy package makes the pins a large part of the discharge path.
    if (HEAVY_PACKAGE) begin : heavy
        esd_pad_model #(.STEP(STEP), .R_PKG(100.0), .L_PKG(2e-6), .C_PKG(1e-16)) pad (
            .v_source (v_source),
            .r_source (r_source),
            .zap      (zap),
            .zap_nd   (zap_nd),
            .zap_v    (zap_v),
            .v_pad    (v_pad),
            .v_rail   (v_rail)
        );
    end else begin : standard
        esd_pad_model #(.STEP(STEP)) pad (
            .v_source (v_source),
            .r_source (r_source),
            .zap      (zap),
            .zap_nd   (zap_nd),
            .zap_v    (zap_v),
            .v_pad    (v_pad),
            .v_rail   (v_rail)
        );
    end

    real level, resistance, until_ns, row_ns;
    int  samples, row_samples;

    initial begin
        v_source = 0.0;
        r_source = 1.0;
        zap      = 0;
        zap_nd   = 0;
        zap_v    = 0.0;

        if (!$value$plusargs("until_ns=%f", until_ns) || !$value$plusargs("row_ns=%f", row_ns))
            $fatal(1, "probe_tb: +until_ns and +row_ns needed");
        if ($value$plusargs("r_source=%f", resistance))
            r_source = resistance;

        // the step or the zap, half a step off the model's steps
        #(0.5 * STEP * 1s);
        if ($value$plusargs("zap_v=%f", level)) begin
            zap_nd = $test$plusargs("nd");
            zap_v  = level;
            zap    = 1;
        end else if ($value$plusargs("v_source=%f", level)) begin
            v_source = level;
        end else begin
            $fatal(1, "probe_tb: +zap_v or +v_source needed");
        end

        // row n holds the state n steps after the change
        samples     = $rtoi(until_ns * 1e-9 / STEP + 0.5);
        row_samples = $rtoi(row_ns * 1e-9 / STEP + 0.5);
        for (int n = 1; n <= samples; n++) begin
            #(STEP * 1s);
            if (n % row_samples == 0)
                $display("row %.6e %.9f %.9f", n * STEP, v_pad, v_rail);
        end
        $finish;
    end

endmodule
