`timescale 1ns / 1ps

// Clocking and switch control of nitfir2. A divider flop on CLK54 makes H, high
// in P1 and low in P2, and a delay line of kit delay cells delays it into the
// early and delayed phases of both halves. The sampling, bottom-plate and
// multiplexer lines are gated here by cell, so that synthesis keeps the delays
// and drives that the analog runs see, and the sequencer gates the other lines.
module nitfir2_logic (
    input  wire        CLK54,
    input  wire        RST_N,
    input  wire        TE,
    input  wire [2:0]  SEL,
    output wire        DACCLK,
    output wire [3:0]  SE_A,
    output wire [3:0]  SD_A,
    output wire [3:0]  SDB_A,
    output wire [15:0] TR_A,
    output wire        XD_A,
    output wire        XDB_A,
    output wire        RE_A,
    output wire        RD_A,
    output wire        RDB_A,
    output wire        MX_A,
    output wire        MXB_A,
    output wire [3:0]  SE_B,
    output wire [3:0]  SD_B,
    output wire [3:0]  SDB_B,
    output wire [15:0] TR_B,
    output wire        XD_B,
    output wire        XDB_B,
    output wire        RE_B,
    output wire        RD_B,
    output wire        RDB_B,
    output wire        MX_B,
    output wire        MXB_B,
    output wire        CK1,
    output wire        CK1B,
    output wire        CK2,
    output wire        CK2B,
    output wire        CMR,
    output wire        CMRB
);

    wire        reset_meta_n, reset_sync_n;
    wire        h, h_n, divide;
    wire        hd1, hd1_n, hd1_r;
    wire        hd2_d, hd2, hd2_n1, hd2_p1, hd2_n2, hd2_p2, hd2_n3, hd2_p3, hd2_n4, hd2_p4;
    wire        hd3, hd3_n;
    wire        p1_early_sample_n, p1_early_transfer_n, p1_delayed_n;
    wire        p2_early_sample_n, p2_early_transfer_n, p2_delayed_n;
    wire        go_n, run_a_n, run_b_n, hold_early_n, hold_delayed_n;
    wire [3:0]  bank_a_n, bank_b_n;
    wire [15:0] tr_a_n, tr_b_n;
    wire        re_a_n, rd_a_n, rdb_a_n, re_b_n, rd_b_n, rdb_b_n;
    wire        ck1_n, ck1b_n, ck2_n, ck2b_n, cmr_n, cmrb_n;

    // reset synchroniser
    sg13g2_dfrbpq_1 u_reset_meta (.Q(reset_meta_n), .CLK(CLK54), .D(1'b1), .RESET_B(RST_N));
    sg13g2_dfrbpq_1 u_reset_sync (.Q(reset_sync_n), .CLK(CLK54), .D(reset_meta_n), .RESET_B(RST_N));

    // divider, held low until the sequencer arms it
    sg13g2_nor2_1  u_divide  (.Y(divide), .A(h), .B(go_n));
    sg13g2_dfrbp_1 u_divider (.Q(h), .Q_N(h_n), .CLK(CLK54), .D(divide), .RESET_B(reset_sync_n));
    sg13g2_buf_4   u_dacclk  (.X(DACCLK), .A(h));

    // Delay line. The gap between halves is the second step, two delay cells and
    // nine inverters, from hd1 (end of a delayed phase) to hd2_n4 and hd2_p4
    // (start of the next early phase). P2's phases take the inverted taps, which
    // come one inverter late, so P1's early phase waits for hd2_p4, one inverter
    // after hd2_n4, and both gaps come out equal.
    // The second delay cell covers the drivers. The delayed phase leaves through
    // three stages and the early phase through one, which takes about 0.2 ns of
    // the gap at the switches at the fast corner.
    sg13g2_dlygate4sd3_1 u_delay1  (.X(hd1), .A(h));
    sg13g2_inv_1         u_hd1_n   (.Y(hd1_n), .A(hd1));
    sg13g2_inv_1         u_hd1_r   (.Y(hd1_r), .A(hd1_n));
    sg13g2_dlygate4sd3_1 u_delay2  (.X(hd2_d), .A(hd1_r));
    sg13g2_dlygate4sd2_1 u_delay2b (.X(hd2), .A(hd2_d));
    sg13g2_inv_1         u_hd2_n1 (.Y(hd2_n1), .A(hd2));
    sg13g2_inv_1         u_hd2_p1 (.Y(hd2_p1), .A(hd2_n1));
    sg13g2_inv_1         u_hd2_n2 (.Y(hd2_n2), .A(hd2_p1));
    sg13g2_inv_1         u_hd2_p2 (.Y(hd2_p2), .A(hd2_n2));
    sg13g2_inv_1         u_hd2_n3 (.Y(hd2_n3), .A(hd2_p2));
    sg13g2_inv_1         u_hd2_p3 (.Y(hd2_p3), .A(hd2_n3));
    sg13g2_inv_1         u_hd2_n4 (.Y(hd2_n4), .A(hd2_p3));
    sg13g2_inv_1         u_hd2_p4 (.Y(hd2_p4), .A(hd2_n4));
    sg13g2_dlygate4sd3_1 u_delay3 (.X(hd3), .A(hd2_p4));
    sg13g2_inv_1         u_hd3_n  (.Y(hd3_n), .A(hd3));

    // Phases, active low. The early phases have one gate for the sampling
    // switches and one for the rest, so that the sampling edge sees a light
    // load: CLK54, the divider flop, one gate and the line driver.
    sg13g2_nand2_2 u_p1_early_sample   (.Y(p1_early_sample_n),   .A(h),      .B(hd2_p4));
    sg13g2_nand2_2 u_p1_early_transfer (.Y(p1_early_transfer_n), .A(h),      .B(hd2_p4));
    sg13g2_nand2_2 u_p1_delayed        (.Y(p1_delayed_n),        .A(hd1),    .B(hd3));
    sg13g2_nand2_2 u_p2_early_sample   (.Y(p2_early_sample_n),   .A(h_n),    .B(hd2_n4));
    sg13g2_nand2_2 u_p2_early_transfer (.Y(p2_early_transfer_n), .A(h_n),    .B(hd2_n4));
    sg13g2_nand2_2 u_p2_delayed        (.Y(p2_delayed_n),        .A(hd1_n),  .B(hd3_n));

    // common-mode feedback clocks of both OTAs
    sg13g2_inv_2 u_ck1  (.Y(CK1),  .A(ck1_n));
    sg13g2_inv_2 u_ck1b (.Y(CK1B), .A(ck1b_n));
    sg13g2_inv_2 u_ck2  (.Y(CK2),  .A(ck2_n));
    sg13g2_inv_2 u_ck2b (.Y(CK2B), .A(ck2b_n));

    // CMFB reset state of both OTAs, from RST_N low until the paths run
    sg13g2_inv_2 u_cmr  (.Y(CMR),  .A(cmr_n));
    sg13g2_inv_4 u_cmrb (.Y(CMRB), .A(cmrb_n));

    nitfir2_sequencer u_sequencer (
        .clk(CLK54), .rst_n(reset_sync_n), .h(h), .te(TE), .sel(SEL),
        .p1_early_n(p1_early_transfer_n), .p1_delayed_n(p1_delayed_n),
        .p2_early_n(p2_early_transfer_n), .p2_delayed_n(p2_delayed_n),
        .go_n(go_n), .run_a_n(run_a_n), .run_b_n(run_b_n),
        .bank_a_n(bank_a_n), .bank_b_n(bank_b_n),
        .hold_early_n(hold_early_n), .hold_delayed_n(hold_delayed_n),
        .tr_a_n(tr_a_n), .tr_b_n(tr_b_n),
        .re_a_n(re_a_n), .rd_a_n(rd_a_n), .rdb_a_n(rdb_a_n),
        .re_b_n(re_b_n), .rd_b_n(rd_b_n), .rdb_b_n(rdb_b_n),
        .ck1_n(ck1_n), .ck1b_n(ck1b_n), .ck2_n(ck2_n), .ck2b_n(ck2b_n),
        .cmr_n(cmr_n), .cmrb_n(cmrb_n)
    );

    // path A samples in P1 and transfers in P2
    nitfir2_drivers #(.HOLD_SAMPLING(1'b1)) u_path_a (
        .sample_early_n(p1_early_sample_n), .sample_delayed_n(p1_delayed_n),
        .transfer_early_n(p2_early_transfer_n), .transfer_delayed_n(p2_delayed_n),
        .bank_n(bank_a_n), .run_n(run_a_n), .hold_early_n(hold_early_n), .hold_delayed_n(hold_delayed_n),
        .tr_n(tr_a_n), .re_n(re_a_n), .rd_n(rd_a_n), .rdb_n(rdb_a_n),
        .SE(SE_A), .SD(SD_A), .SDB(SDB_A), .TR(TR_A), .XD(XD_A), .XDB(XDB_A),
        .RE(RE_A), .RD(RD_A), .RDB(RDB_A), .MX(MX_A), .MXB(MXB_A)
    );

    // path B samples in P2 and transfers in P1 of the next period
    nitfir2_drivers #(.HOLD_SAMPLING(1'b0)) u_path_b (
        .sample_early_n(p2_early_sample_n), .sample_delayed_n(p2_delayed_n),
        .transfer_early_n(p1_early_transfer_n), .transfer_delayed_n(p1_delayed_n),
        .bank_n(bank_b_n), .run_n(run_b_n), .hold_early_n(hold_early_n), .hold_delayed_n(hold_delayed_n),
        .tr_n(tr_b_n), .re_n(re_b_n), .rd_n(rd_b_n), .rdb_n(rdb_b_n),
        .SE(SE_B), .SD(SD_B), .SDB(SDB_B), .TR(TR_B), .XD(XD_B), .XDB(XDB_B),
        .RE(RE_B), .RD(RD_B), .RDB(RDB_B), .MX(MX_B), .MXB(MXB_B)
    );

endmodule
