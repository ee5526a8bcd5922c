// oxb_block -- a small scan/configuration register built only from oxbiasscan
// cells, for the OpenROAD place-and-route flow in pnr/.  Every logic cell of
// the library is used: the clock tree's buffers (oxb__clkbuf_16 root,
// oxb__clkbuf_8) are inserted by OpenROAD's clock_tree_synthesis (see
// pnr/scripts/3_place.tcl); the rest is instantiated here.  Taps, end caps,
// decaps and fillers are added by the flow.  The bias nets VPB/VNB are ports
// of their own, never tied to VPWR/VGND; the flow connects every cell's
// VPWR/VGND/VPB/VNB pins to them (global_connect).
//
// Function: an 8-bit scan chain si -> s0 -> ... -> s7 -> so (scan mode,
// se = 1).  In capture mode (se = 0) s0 takes the mux output (din, or s3 when
// rot = 1: a rotating register), s1 a buffered din1, s2 the inverse of s0,
// s3 s2; s4/s5 (flops with asynchronous reset, rstn = 0 clears them) take s3
// and s4; s6 (scan enable flop) loads din2 when upd = 1 and holds otherwise;
// s7 (the strong scan flop, it drives the scan-out buffer and the update
// flop u2) takes s6.  Three update flops (enable flops, upd = 1) copy s3, s2
// and s7 to the outputs q0/q1 through the drive cells and q2 directly.
// id_hi/id_lo are a fixed id code from the tie cells.
module oxb_block (ck, rstn, se, si, din, din1, din2, rot, upd, so, q0, q1, q2,
                  id_hi, id_lo, VPWR, VGND, VPB, VNB);
    input  ck, rstn, se, si, din, din1, din2, rot, upd;
    output so, q0, q1, q2, id_hi, id_lo;
    inout  VPWR, VGND, VPB, VNB;

    wire s0, s1, s2, s3, s4, s5, s6, s7, u0, u1;
    wire m0, d1a, d1b, s0n, q0a;
    wire rstb;

    // clock input buffer
    wire ckb;
    oxb__clkbuf_8 u_ckin (.A(ck), .X(ckb));

    // capture inputs
    oxb__mux2_1   u_mux  (.A0(din), .A1(s3), .S(rot), .X(m0));
    oxb__inv_1    u_in0  (.A(din1), .Y(d1a));
    oxb__inv_1    u_in1  (.A(d1a),  .Y(d1b));
    oxb__inv_1    u_s0n  (.A(s0),   .Y(s0n));

    // the reset through a buffer: straight from the port, RESET_B released
    // 1.0 ns after the clock (SPEC.md 7.2) missed the flops' removal time at
    // ss by 0.018 ns (clock latency 0.66 ns + removal 0.36 ns)
    oxb__buf_8    u_rst  (.A(rstn), .X(rstb));

    // the scan chain
    oxb__sdfxtp_1 u_s0 (.CLK(ckb), .D(m0),  .SCD(si), .SCE(se), .Q(s0));
    oxb__sdfxtp_1 u_s1 (.CLK(ckb), .D(d1b), .SCD(s0), .SCE(se), .Q(s1));
    oxb__sdfxtp_2 u_s2 (.CLK(ckb), .D(s0n), .SCD(s1), .SCE(se), .Q(s2));
    oxb__sdfxtp_1 u_s3 (.CLK(ckb), .D(s2),  .SCD(s2), .SCE(se), .Q(s3));
    oxb__sdfrtp_1 u_s4 (.CLK(ckb), .D(s3),  .SCD(s3), .SCE(se), .RESET_B(rstb), .Q(s4));
    oxb__sdfrtp_2 u_s5 (.CLK(ckb), .D(s4),  .SCD(s4), .SCE(se), .RESET_B(rstb), .Q(s5));
    oxb__sedfxtp_1 u_s6 (.CLK(ckb), .D(din2), .DE(upd), .SCD(s5), .SCE(se), .Q(s6));
    oxb__sdfxtp_4 u_s7 (.CLK(ckb), .D(s6),  .SCD(s6), .SCE(se), .Q(s7));

    // the update stage
    oxb__edfxtp_1 u_u0 (.CLK(ckb), .D(s3), .DE(upd), .Q(u0));
    oxb__edfxtp_1 u_u1 (.CLK(ckb), .D(s2), .DE(upd), .Q(u1));
    oxb__edfxtp_2 u_u2 (.CLK(ckb), .D(s7), .DE(upd), .Q(q2));

    // outputs through the drive cells
    oxb__buf_8    u_so   (.A(s7),  .X(so));
    oxb__inv_4    u_q0a  (.A(u0),  .Y(q0a));
    oxb__inv_12   u_q0b  (.A(q0a), .Y(q0));
    oxb__buf_16   u_q1   (.A(u1),  .X(q1));

    // fixed id bits
    oxb__tiehi_1  u_tiehi (.HI(id_hi));
    oxb__tielo_1  u_tielo (.LO(id_lo));
endmodule
