`timescale 1ns / 1ps

// Start-up count, bank counters and test decode of both paths, with the switch
// lines that no sampling edge depends on. Every register is clocked on the
// falling edge of CLK54, the middle of a half, so each select settles half a
// half before the phase that it gates. The transfer lines, summing-node resets,
// output shorts and CMFB clocks are the selects gated by the phases from the
// delay line, sent inverted into one inverter each.
module nitfir2_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        h,
    input  logic        te,
    input  logic [2:0]  sel,
    input  logic        p1_early_n,
    input  logic        p1_delayed_n,
    input  logic        p2_early_n,
    input  logic        p2_delayed_n,
    output logic        go_n,
    output logic        run_a_n,
    output logic        run_b_n,
    output logic [3:0]  bank_a_n,
    output logic [3:0]  bank_b_n,
    output logic        hold_early_n,
    output logic        hold_delayed_n,
    output logic [15:0] tr_a_n,
    output logic [15:0] tr_b_n,
    output logic        re_a_n,
    output logic        rd_a_n,
    output logic        rdb_a_n,
    output logic        re_b_n,
    output logic        rd_b_n,
    output logic        rdb_b_n,
    output logic        ck1_n,
    output logic        ck1b_n,
    output logic        ck2_n,
    output logic        ck2b_n,
    output logic        cmr_n,
    output logic        cmrb_n
);

    logic [1:0]  count;
    logic        go;
    logic [1:0]  period;
    logic        run_a, run_b;
    logic [3:0]  bank_a, bank_b;
    logic [15:0] node_a, node_b;
    logic        p1_early, p1_delayed, p2_early, p2_delayed;
    logic        held;

    // Path A transfers in P2 of period m: bank j gives tap (m - j) mod 4 on node k
    function automatic logic [15:0] transfer_a(input logic [1:0] m, input logic te, input logic [2:0] sel);
        logic [1:0] k;
        transfer_a = '0;
        for (int j = 0; j < 4; j++) begin
            k = m - 2'(j);
            if (!te || (!sel[0] && sel[2:1] == k))
                transfer_a[4 * j + k] = 1'b1;
        end
    endfunction

    // Path B transfers in P1 of period m what it sampled in P2 of period m - 1 - k
    function automatic logic [15:0] transfer_b(input logic [1:0] m, input logic te, input logic [2:0] sel);
        logic [1:0] k, n;
        transfer_b = '0;
        for (int j = 0; j < 4; j++) begin
            k = m - 2'd1 - 2'(j);
            n = {k[0], k[1]};  // tap order 0, 2, 1, 3 of the path B arrays
            if (!te || (sel[0] && sel[2:1] == k))
                transfer_b[4 * j + n] = 1'b1;
        end
    endfunction

    // The divider flop samples go_n on the next rising edge, so P1 starts on the
    // fourth rising edge after the synchronised release of rst_n. Path B samples
    // in P2, the half that the divider rests in, so in reset all its banks are
    // selected and its own phases hold them on until P1 starts.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= 2'd0;
            go     <= 1'b0;
            period <= 2'd0;
            run_a  <= 1'b0;
            run_b  <= 1'b0;
            bank_a <= 4'd0;
            bank_b <= 4'b1111;
            node_a <= 16'd0;
            node_b <= 16'd0;
        end else if (!go) begin
            // wait three falling edges, then arm the divider for period 0
            count <= count + 2'd1;
            if (count == 2'd3) begin
                go     <= 1'b1;
                period <= 2'd0;
                bank_a <= 4'b0001;
            end
        end else if (h) begin
            // middle of P1: path A's transfer and path B's sampling bank
            run_a  <= 1'b1;
            bank_b <= 4'b0001 << period;
            node_a <= transfer_a(period, te, sel);
        end else begin
            // middle of P2: path A's sampling bank and path B's transfer for the next period
            period <= period + 2'd1;
            run_b  <= run_a;
            bank_a <= 4'b0001 << (period + 2'd1);
            node_b <= run_a ? transfer_b(period + 2'd1, te, sel) : 16'd0;
        end
    end

    assign go_n     = ~go;
    assign run_a_n  = ~run_a;
    assign run_b_n  = ~run_b;
    assign bank_a_n = ~bank_a;
    assign bank_b_n = ~bank_b;

    assign p1_early   = ~p1_early_n;
    assign p1_delayed = ~p1_delayed_n;
    assign p2_early   = ~p2_early_n;
    assign p2_delayed = ~p2_delayed_n;

    // Reset state until P1 of period 0. Path A's sampling lines and both
    // multiplexer switches stay on through the P2 phases, which end as P1 starts.
    assign held           = ~run_a;
    assign hold_early_n   = ~(p2_early & held);
    assign hold_delayed_n = ~(p2_delayed & held);

    // transfer lines
    assign tr_a_n = ~(node_a & {16{p2_early}});
    assign tr_b_n = ~(node_b & {16{p1_early}});

    // summing-node resets and output shorts, on until the path runs
    assign re_a_n  = ~(p1_early | ~run_a);
    assign rd_a_n  = ~(p1_delayed | ~run_a);
    assign rdb_a_n = ~rd_a_n;
    assign re_b_n  = ~(p2_early | ~run_b);
    assign rd_b_n  = ~(p2_delayed | ~run_b);
    assign rdb_b_n = ~rd_b_n;

    // CMFB clocks, CK1 on and CK2 off until P2 of period 0
    assign ck1_n  = ~(p1_early | held);
    assign ck1b_n = ~ck1_n;
    assign ck2_n  = ~(p2_early & run_a);
    assign ck2b_n = ~ck2_n;

    // The CMFB reset state ends with the reset state of the paths, half a period before
    // CK2 first refreshes the sense capacitors, so the step at its release is corrected at once.
    assign cmr_n  = ~held;
    assign cmrb_n = held;

endmodule
