`timescale 1ns / 1ps

// Self-checking bench of nitfir2_logic, at RTL or on the synthesised gates. A
// reference model gives every control line in reset and in each half, and the
// bench compares all of them a quarter and three quarters into every half, on
// both sides of the falling edge where the selects move.
// The RST_N release is swept across one CLK54 period, every test selection is
// run, and the logic is reset again while running.
module tb_nitfir2_logic;

    localparam real PERIOD = 1000.0 / 54.0;
    localparam int  STEPS = 200;
    localparam int  WIDTH = 75;

    logic        CLK54 = 1'b0;
    logic        RST_N = 1'bx;
    logic        TE = 1'b0;
    logic [2:0]  SEL = 3'd0;
    wire         DACCLK;
    wire [3:0]   SE_A, SD_A, SDB_A, SE_B, SD_B, SDB_B;
    wire [15:0]  TR_A, TR_B;
    wire         XD_A, XDB_A, RE_A, RD_A, RDB_A, MX_A, MXB_A;
    wire         XD_B, XDB_B, RE_B, RD_B, RDB_B, MX_B, MXB_B;
    wire         CK1, CK1B, CK2, CK2B;
    wire         CMR, CMRB;

    nitfir2_logic dut (.*);

    wire [WIDTH-1:0] lines = {
        DACCLK,
        SE_A, SD_A, SDB_A, TR_A, XD_A, XDB_A, RE_A, RD_A, RDB_A, MX_A, MXB_A,
        SE_B, SD_B, SDB_B, TR_B, XD_B, XDB_B, RE_B, RD_B, RDB_B, MX_B, MXB_B,
        CK1, CK1B, CK2, CK2B
    };

    int failures = 0;
    int checks = 0;
    logic [WIDTH-1:0] ever_unknown = '0;
    logic cmr_unknown = 1'b0;

    always #(PERIOD / 2) CLK54 = ~CLK54;

    // Reference model

    typedef struct packed {
        logic [3:0]  se, sd, sdb;
        logic [15:0] tr;
        logic        xd, xdb, re, rd, rdb, mx, mxb;
    } path_t;

    // path B in P1 of period 0: summing nodes and output short on, all else open
    function automatic path_t held();
        held = '0;
        held.sdb = 4'hf;
        held.xdb = 1'b1;
        held.re = 1'b1;
        held.rd = 1'b1;
        held.mxb = 1'b1;
    endfunction

    // A path in reset and until P1 of period 0: every bank sampling, summing nodes,
    // output short and multiplexer on, so that every switch node has a DC path.
    function automatic path_t resting();
        resting = '0;
        resting.se = 4'hf;
        resting.sd = 4'hf;
        resting.xdb = 1'b1;
        resting.re = 1'b1;
        resting.rd = 1'b1;
        resting.mx = 1'b1;
    endfunction

    function automatic path_t sampling(input int bank);
        sampling = held();
        sampling.se = 4'b0001 << bank;
        sampling.sd = 4'b0001 << bank;
        sampling.sdb = ~(4'b0001 << bank);
    endfunction

    // Bank j gives the tap it sampled k periods ago; path B puts tap k on node [0, 2, 1, 3][k].
    // In test mode only tap SEL moves: even SEL is tap SEL/2 of path A, odd SEL tap (SEL-1)/2 of B.
    function automatic path_t transferring(input int age_of_bank0, input bit path_b, input bit te, input int sel);
        int order[4] = '{0, 2, 1, 3};
        logic [15:0] tr = '0;
        transferring = '0;
        transferring.sdb = 4'hf;
        transferring.xd = 1'b1;
        transferring.rdb = 1'b1;
        transferring.mx = 1'b1;
        for (int j = 0; j < 4; j++) begin
            int tap = ((age_of_bank0 - j) % 4 + 4) % 4;
            if (!te || (sel % 2 == int'(path_b) && sel / 2 == tap))
                tr[4 * j + (path_b ? order[tap] : tap)] = 1'b1;
        end
        transferring.tr = tr;
    endfunction

    // half counts halves from the first P1: even halves are P1 of period half/2
    function automatic logic [WIDTH-1:0] expected(input int half, input bit te, input int sel);
        path_t a, b;
        logic  p1;
        int    m;
        if (half < 0)
            return {1'b0, resting(), resting(), 4'b1001};
        m = half / 2;
        p1 = (half % 2 == 0);
        if (p1) begin
            a = sampling(m % 4);
            b = (m == 0) ? held() : transferring(m - 1, 1'b1, te, sel);
        end else begin
            a = transferring(m, 1'b0, te, sel);
            b = sampling(m % 4);
        end
        return {p1, a, b, p1, !p1, !p1 && 1'b1, p1};
    endfunction

    task automatic compare(input int half, input string where);
        logic [WIDTH-1:0] want;
        logic cmr_want;
        want = expected(half, TE, SEL);
        checks++;
        for (int i = 0; i < WIDTH; i++)
            if (lines[i] === 1'bx || lines[i] === 1'bz)
                ever_unknown[i] = 1'b1;
        // The CMFB reset lines are on with the reset state and until path A runs, from the
        // falling edge in P1 of period 0, between the bench's two looks at that half.
        checks++;
        if (CMR === 1'bx || CMR === 1'bz || CMRB === 1'bx || CMRB === 1'bz)
            cmr_unknown = 1'b1;
        cmr_want = half < 0 || (half == 0 && where == "first quarter");
        if ({CMR, CMRB} !== {cmr_want, ~cmr_want}) begin
            failures++;
            if (failures <= 10)
                $display("CMR %b CMRB %b at %0.3f ns, half %0d %s", CMR, CMRB, $realtime, half, where);
        end
        if (lines !== want) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0.3f ns, half %0d %s, TE %b SEL %0d: got %b want %b",
                         $realtime, half, where, TE, SEL, lines, want);
        end
    endtask

    // Release RST_N at an offset after a rising edge and check every half until the end
    task automatic run(input real offset, input bit te, input int sel, input int periods);
        real release_time;
        int  edges, start;

        TE = te;
        SEL = 3'(sel);
        RST_N = 1'b0;
        @(negedge CLK54) compare(-1, "in reset");
        @(posedge CLK54) #(offset) RST_N = 1'b1;
        release_time = $realtime;

        // P1 starts on the fourth rising edge after the synchronised release, the sixth after RST_N
        start = 6;
        edges = 0;
        while (edges < start + 2 * periods) begin
            @(posedge CLK54);
            edges++;
            #(PERIOD / 4);
            if (edges == start && DACCLK !== 1'b1) begin
                failures++;
                $display("no P1 on the sixth rising edge after a release at %0.3f ns", release_time);
            end
            compare(edges - start, "first quarter");
            #(PERIOD / 2) compare(edges - start, "third quarter");
        end
    endtask

    initial begin
        // power up with RST_N unknown, then assert it
        #1 RST_N = 1'b0;

        // release swept across one period of CLK54
        for (int step = 0; step < STEPS; step++)
            run((step + 0.5) * PERIOD / STEPS, 1'b0, 0, 6);

        // every tap alone in test mode
        for (int sel = 0; sel < 8; sel++)
            run(0.3 * PERIOD, 1'b1, sel, 9);

        // reset while running, in the middle of each half
        run(0.6 * PERIOD, 1'b0, 0, 3);
        #(0.25 * PERIOD) RST_N = 1'b0;
        #(0.1 * PERIOD) compare(-1, "reset while running");
        run(0.6 * PERIOD, 1'b0, 0, 3);
        @(posedge CLK54);
        #(0.75 * PERIOD) RST_N = 1'b0;
        #(0.1 * PERIOD) compare(-1, "reset while running");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(ever_unknown) + 2 * cmr_unknown);
        $finish;
    end

endmodule
