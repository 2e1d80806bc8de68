`timescale 1ns / 1ps

// Gates and drivers of one path's switch lines. The phases come in active low,
// the selects one-hot low, and each sampling, bottom-plate and multiplexer line
// is its phase gated by its select in one gate level. The other lines come
// gated from the sequencer, inverted, and get one inverter each here. A
// transmission gate's complement line is driven first and its true line from
// it, so the gate opens on the true line's falling edge.
module nitfir2_drivers #(
    // Path A samples in P1, while the reset state rests in P2, so its sampling
    // lines have a second term that holds them on in reset.
    parameter bit HOLD_SAMPLING = 1'b0
) (
    input  wire        sample_early_n,
    input  wire        sample_delayed_n,
    input  wire        transfer_early_n,
    input  wire        transfer_delayed_n,
    input  wire [3:0]  bank_n,
    input  wire        run_n,
    input  wire        hold_early_n,
    input  wire        hold_delayed_n,
    input  wire [15:0] tr_n,
    input  wire        re_n,
    input  wire        rd_n,
    input  wire        rdb_n,
    output wire [3:0]  SE,
    output wire [3:0]  SD,
    output wire [3:0]  SDB,
    output wire [15:0] TR,
    output wire        XD,
    output wire        XDB,
    output wire        RE,
    output wire        RD,
    output wire        RDB,
    output wire        MX,
    output wire        MXB
);

    wire [3:0] sd_on;
    wire       xd_on, mx_on;

    // sampling banks: top plates 13 um, input gates 44 um N and 88 um P
    for (genvar j = 0; j < 4; j++) begin : bank
        if (HOLD_SAMPLING) begin : held
            sg13g2_o21ai_1 u_se (.Y(SE[j]),    .A1(sample_early_n),   .A2(bank_n[j]), .B1(hold_early_n));
            sg13g2_o21ai_1 u_sd (.Y(sd_on[j]), .A1(sample_delayed_n), .A2(bank_n[j]), .B1(hold_delayed_n));
        end else begin : selected
            sg13g2_nor2_2  u_se (.Y(SE[j]),    .A(sample_early_n),    .B(bank_n[j]));
            sg13g2_nor2_1  u_sd (.Y(sd_on[j]), .A(sample_delayed_n),  .B(bank_n[j]));
        end
        sg13g2_inv_8  u_sdb (.Y(SDB[j]), .A(sd_on[j]));
        sg13g2_inv_4  u_sdt (.Y(SD[j]),  .A(SDB[j]));
    end

    // transfer switches, two NMOS of 0.5, 1.5, 4 and 0.5 um on nodes 0 to 3
    for (genvar i = 0; i < 16; i++) begin : node
        if (i % 4 == 2) begin : wide
            sg13g2_inv_2 u_tr (.Y(TR[i]), .A(tr_n[i]));
        end else begin : narrow
            sg13g2_inv_1 u_tr (.Y(TR[i]), .A(tr_n[i]));
        end
    end

    // summing-node reset 32 um, output short 33 um N and 66 um P
    sg13g2_inv_2   u_re  (.Y(RE),  .A(re_n));
    sg13g2_inv_4   u_rdb (.Y(RDB), .A(rdb_n));
    sg13g2_inv_4   u_rdt (.Y(RD),  .A(rd_n));

    // bottom-plate shorts of all four banks, 88 um N and 176 um P
    sg13g2_nor2_2  u_xd  (.Y(xd_on), .A(transfer_delayed_n), .B(run_n));
    sg13g2_inv_16  u_xdb (.Y(XDB),   .A(xd_on));
    sg13g2_inv_8   u_xdt (.Y(XD),    .A(XDB));

    // Output multiplexer, 260 um N and 520 um P. It is on in reset too, through
    // the P2 phase, and for path A that term is its own transfer phase.
    sg13g2_o21ai_1 u_mx  (.Y(mx_on), .A1(transfer_early_n), .A2(run_n), .B1(hold_early_n));
    sg13g2_inv_16  u_mxb (.Y(MXB),   .A(mx_on));
    sg13g2_inv_16  u_mxt (.Y(MX),    .A(MXB));

endmodule
