// fogrx_prbs: PRBS7 generator and self-synchronising checker (wclk domain).
//
// PRBS7 is x^7 + x^6 + 1: b[n] = b[n-6] ^ b[n-7] (benches/measure.py's prbs7). A word is ten bits in time order,
// w[0] the oldest. The checker keeps the last seven received bits and flags bit n when
// b[n] ^ b[n-6] ^ b[n-7] = 1 (one line error shows as up to three flags).
//
// Loss of sync (design review R6): all-zero words satisfy the recurrence, so the recurrence alone passes a dead
// lane. PRBS7's longest run is 7 ones (6 zeros): a run of more than 7 equal bits cannot be PRBS7, so it drops
// sync and counts as an error; a word with no transition is such a run. Sync also drops on a word with more
// than 3 flags (more than one line error can explain: wrong phase, wrong data). Sync returns after 4
// consecutive clean words (40 bits).
//
// Counting: while chk_en (a refclk level, synchronised here) the counter adds each flagged bit while in sync,
// and one for each word that cannot be PRBS7 (a long run, or more than 3 flags: in sync, that word loses it),
// so a dead or wrong lane counts up while out of sync. Cleared while chk_en is low; saturates at 0xFFFF.
// Read-back: a toggle handshake (snap_req_a from refclk -> snap_cnt copied -> snap_ack), so the 16-bit
// count crosses whole.
//
// Timing (docs/design-notes.md, logic, "Timing closure at the slow corner"): the checker is two stages of one
// word each. Stage 1 registers the word's flags' popcount (nflag_q) and its long-run test (long_run_q) beside the
// history it updates; stage 2 decides sync and adds to the 16-bit count from those registers. Sync, the count
// and err_any follow the word by one more word (8 ns) than before.
module fogrx_prbs (
    input  logic        wclk,
    input  logic        wrst_n,
    input  logic [9:0]  din,         // received word (d[9:0]), din[0] oldest
    input  logic        lpbk_a,      // refclk level (static): check the generator's own words
    input  logic        chk_en_a,    // refclk level: count errors
    input  logic        snap_req_a,  // refclk toggle: copy the count
    output logic [9:0]  gen,         // generator word, gen[0] first out
    output logic        synced,
    output logic        err_any,     // the count is not zero
    output logic [15:0] snap_cnt,    // stable while snap_ack == snap_req_a
    output logic        snap_ack
);
    // ---- generator: ten steps of the register a word
    logic [6:0] gst;
    function automatic logic [16:0] prbs_step10(input logic [6:0] s_in);  // {state, word}
        logic [6:0] s;
        logic [9:0] w;
        s = s_in;
        for (int i = 0; i < 10; i++) begin
            w[i] = s[6] ^ s[5];
            s = {s[5:0], w[i]};
        end
        return {s, w};
    endfunction
    logic [16:0] gnext;
    assign gnext = prbs_step10(gst);

    // ---- refclk controls, two flops each
    logic lp_s1, lp_s2, en_s1, en_s2, sr_s1, sr_s2;
    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) {lp_s1, lp_s2, en_s1, en_s2, sr_s1, sr_s2} <= '0;
        else begin
            lp_s1 <= lpbk_a;
            lp_s2 <= lp_s1;
            en_s1 <= chk_en_a;
            en_s2 <= en_s1;
            sr_s1 <= snap_req_a;
            sr_s2 <= sr_s1;
        end

    // ---- checker on the registered word
    logic [9:0] w_q;
    logic [6:0] hist;  // hist[k] = b[n-1-k] for the word's first bit n
    logic       last;  // newest bit of the previous word
    logic [3:0] run;   // length of the run that ends at the previous word's last bit, saturates at 15

    logic [9:0] flag;
    logic [3:0] nflag;
    logic       long_run;
    logic [6:0] hist_next;
    logic [3:0] run_next;
    // Runs, side by side rather than bit after bit (a ten-step chain of saturating counts is too deep for one
    // word at the slow corner): eq[i] = bit i equals the one before it. The run ending at bit i is run + i + 1
    // (saturating) when eq[0..i] are all ones, else one more than the ones of eq ending at i. So a run longer than
    // 7 is seven ones of eq ending at bit 7, 8 or 9, or eq[0..i] all ones with run + i + 1 > 7; the run after the
    // word is 10 - z for the newest z with eq[z] = 0, else run + 10, held at 15.
    logic [9:0] eq;
    always_comb begin
        logic [6:0] h;
        logic       pre;  // eq[0..i] all ones
        h = hist;
        nflag = '0;
        for (int i = 0; i < 10; i++) begin
            flag[i] = w_q[i] ^ h[5] ^ h[6];
            nflag   = nflag + {3'b000, flag[i]};
            h       = {h[5:0], w_q[i]};
        end
        hist_next = h;
        eq = ~(w_q ^ {w_q[8:0], last});
        long_run = 1'b0;
        for (int j = 1; j <= 3; j++)
            if (&eq[j +: 7]) long_run = 1'b1;
        pre = 1'b1;
        for (int i = 0; i <= 6; i++) begin
            pre = pre & eq[i];
            if (pre && run >= 4'(7 - i)) long_run = 1'b1;
        end
        run_next = (run >= 4'd5) ? 4'd15 : run + 4'd10;
        for (int i = 0; i < 10; i++)
            if (!eq[i]) run_next = 4'(10 - i);
    end

    // stage 1 -> 2: the word's popcount and long-run test, registered
    logic [3:0] nflag_q;
    logic       long_run_q;

    logic       lose;
    logic [2:0] clean;  // consecutive clean words
    assign lose = long_run_q || (nflag_q > 4'd3);

    logic [15:0] cnt;
    logic [4:0]  inc;
    always_comb begin
        inc = '0;
        if (synced && !lose) inc = {1'b0, nflag_q};
        if (lose) inc = 5'd1 + ((synced && !long_run_q) ? {1'b0, nflag_q} : 5'd0);
    end
    logic [16:0] cnt_sum;
    assign cnt_sum = {1'b0, cnt} + {12'd0, inc};

    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            gst      <= 7'h7F;
            gen      <= '0;
            w_q      <= '0;
            hist     <= '0;
            last     <= 1'b0;
            run      <= '0;
            nflag_q  <= '0;
            long_run_q <= 1'b0;
            clean    <= '0;
            synced   <= 1'b0;
            cnt      <= '0;
            err_any  <= 1'b0;
            snap_cnt <= '0;
            snap_ack <= 1'b0;
        end else begin
            gst  <= gnext[16:10];
            gen  <= gnext[9:0];
            w_q  <= lp_s2 ? gen : din;
            hist <= hist_next;
            last <= w_q[9];
            run  <= run_next;
            nflag_q    <= nflag;
            long_run_q <= long_run;
            if (lose) begin
                synced <= 1'b0;
                clean  <= '0;
            end else if (nflag_q != 0) begin
                clean <= '0;
            end else if (!synced) begin
                if (clean == 3'd3) synced <= 1'b1;
                else clean <= clean + 3'd1;
            end
            if (!en_s2) begin
                cnt     <= '0;
                err_any <= 1'b0;
            end else begin
                cnt     <= cnt_sum[16] ? 16'hFFFF : cnt_sum[15:0];
                err_any <= err_any || (inc != 0);
            end
            if (sr_s2 != snap_ack) begin
                snap_cnt <= cnt;
                snap_ack <= sr_s2;
            end
        end
endmodule
