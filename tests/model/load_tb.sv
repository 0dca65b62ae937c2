// -----------------------------------------------------------------------------
// load_tb.sv   parameter file load of the esd_pad model
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module load_tb;

    real  v_source, r_source, zap_v;
    logic zap, zap_nd;
    real  v_pad, v_rail;

    esd_pad_model pad (
        .v_source (v_source),
        .r_source (r_source),
        .zap      (zap),
        .zap_nd   (zap_nd),
        .zap_v    (zap_v),
        .v_pad    (v_pad),
        .v_rail   (v_rail)
    );

    initial begin
        v_source = 0.0;
        r_source = 0.0;
        zap      = 0;
        zap_nd   = 0;
        zap_v    = 0.0;

        #10;
        $display("vdd = %g", v_rail);

        // HBM network as set in the model
        $display("c_hbm = %g", pad.C_HBM);
        $display("r_hbm = %g", pad.R_HBM);
        $display("l_hbm = %g", pad.L_HBM);
        $display("r_pkg = %g", pad.R_PKG);
        $display("l_pkg = %g", pad.L_PKG);
        $display("c_pkg = %g", pad.C_PKG);
        $finish;
    end

endmodule
