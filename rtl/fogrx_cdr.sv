// fogrx_cdr: the CDR's integral path (wclk domain). The proportional path is analogue (fogrx_alex -> fogrx_vco
// up/dn); this block only winds the ring's integral code.
//
// Votes (fogrx cell interfaces, the word): d[0] is the oldest bit, d[9] the newest; e[i] is the edge sample
// between d[i] and d[i+1], e[9] the one between d[9] and the next word's d[0]. At a transition d[i] != d[i+1]:
//   e[i] == d[i+1]  the edge sample already shows the new bit: the clock is late  -> up (raise f)
//   e[i] == d[i]    the edge sample still shows the old bit:  the clock is early -> dn (lower f)
// Each word gives the nine edges inside it plus the edge between the previous word's d[9] and this word's d[0]
// (the previous e[9]): ten edge votes a word, in time order (e_up, e_dn: the replay's counts).
//
// The integral path counts what moves the ring: fogrx_alex drives up/dn once a half-rate period (d0 e0 d1 e1 =
// d[2j] e[2j] d[2j+1] e[2j+1]), up when either of its two edges is late, dn when either is early, nothing when
// both. Per-edge votes balanced by the integral path left the ring's code 0.19 % above the data rate, the
// proportional path then working one way all the time (docs/design-notes.md, logic, 8). So a period votes up
// (down) when its edges say late (early) and not the other: n_up, n_dn, five periods a word (periods 0..3 of
// this word and period 4 of the previous one, whose edge e[9] needs this word's d[0]).
//
// Integral: acc (8 + FRAC bits) += n_up - n_dn per word while the integral path is on; icode = acc's top 8 bits.
// FRAC = 3: at most 5/8 of a code a word, so icode moves by one code a word at most (its Gray copy can cross to
// refclk), and the integral step (5/8 x 0.06 % = 0.04 % a word) stays 2 % of Kp's step: the bang-bang loop is
// stable and icode dithers by a code or two. FRAC = 6 was too slow to take a frequency error the proportional
// path cannot hold alone (docs/design-notes.md, logic, 9).
//
// Preset: the sequencer (refclk) sets preset_a, then toggles preset_tgl_a; two wclk flops see the toggle, the
// accumulator loads {preset, half an LSB} and preset_ack takes the toggle's value (the sequencer waits for
// ack == tgl). preset_a is stable from before the toggle until the ack returns, so it is sampled without a
// synchroniser (a max-delay path for the flow).
//
// Band tracking after lock (design review L4). At fixed codes the ring drifts +0.10 to +0.26 %/C, and one band's
// integral range (about 12 % of 625 MHz) holds only about 30 C of it. While trk_a is high (the sequencer in LOCK, no
// band override) and the integral path is on, a code that sits at the top (icode >= HI_TH) or bottom (<= LO_TH) for
// N_HOP words in a row steps the band one toward that rail and moves icode the other way by the band step in codes,
// both on the same wclk edge, so the ring's frequency barely moves; the integral path takes the rest within a few
// words while the proportional path holds the phase. The band is this block's (band_trk, band_own = 1) from the
// first hop until trk_a falls (a restart, FAIL or a band override), so it changes on the same edge as icode; before
// that band_trk follows the sequencer's band, band_seq_a, which is static from VERIFY on (as preset_a: sampled
// without a synchroniser, a max-delay path for the flow), so the switch to band_trk does not move the band.
// Why here and not in the sequencer: the sequencer (refclk) reaches icode only through the preset handshake, two to
// three words after its own band edge, and a band step (about 5 %) held for those words slips the phase by more
// than a UI.
//
// The band step in integral codes. The ring's control current (cells/fogrx_vco.spice, u = ib / 15):
//   I_sum = u (12 + band) + I_int,   I_int = icode * LSB,   LSB = a u + c I_sum
// so I_sum / u = S = (12 + band + a icode) / (1 - c icode), f depends on I_sum alone, and the icode that gives the
// same I_sum one band higher is icode - 1 / (a + c S): the band step in codes is D = 1 / (a + c S(band, icode)),
// a ratio of mirror currents, the same at every corner and temperature. As drawn, a = 0.75 / 183 = 1/244 and
// c = 1 / (13 * 183) = 1/2379; the vco bench's tables (run D: tt, ss, ff) give the step 8 to 10 codes larger at tt
// and ss than that (the I_sum copy XPIP gives less than I_sum / 13). Fitted to the three tables, both hop
// directions, every band: a = 1/188.4, c = 1/3268, with S from the drawn ratios; the tables' steps are within
// -3.9 / +2.7 codes of it (about 0.2 % of f, a fifth of what the proportional path holds, rho Kp ~ 1 %). The hops
// happen at icode = HI_TH (up, band b -> b + 1) or LO_TH (down, b -> b - 1), so D is tabulated per band and
// direction at those codes (step_up, step_dn below: D rounded). Why not measured at training: a 256-cycle count
// resolves 0.4 % (7 codes), so a step from two such counts is good to about 14 codes, the whole of what the
// proportional path holds; 2 codes would take counts of 2048 cycles (16 us) a band pair, beyond the lock budget.
//
// The live icode's read-back (icode_gray, to refclk) is a copy that follows icode by one code a word at most, so
// its Gray code changes one bit a word even across a hop (about 90 codes) or a preset: exact while tracking (one
// word behind icode), and after a jump it walks to the new value (under 1 us).
//
// Timing (docs/design-notes.md, logic, "Timing closure at the slow corner"): one word is 8 ns, and at the slow
// corner (ss_100C_1v60) a sky130hd gate takes 0.1 to 1.2 ns. So each word does one adder's worth of work: the
// vote stage registers the word's vote difference dlt = n_up - n_dn beside n_up and n_dn; the accumulator adds
// dlt and the hop's offset (a table of registers) in one three-operand sum, its clamp chosen beside it; the
// read-back copy steps from the registered icode, one word later than icode itself. The loop delay is still two
// words (vote register, accumulator). The band's read-back (band_gray) changes by one at a hop,
// one Gray bit; hops counts the hops since reset, mod 256, in Gray (hops_gray) for the register port.
module fogrx_cdr #(
    parameter int FRAC   = 3,
    parameter int HI_TH  = 240,  // top threshold: 15 codes (0.8 %) short of the rail, well past the 2-code dither
    parameter int LO_TH  = 15,   // bottom threshold, the same distance from code 0
    parameter int N_HOP  = 16    // words in a row at a threshold before a hop (128 ns): not on dither or a burst;
                                 // the code then moves < 4 codes at the fastest ramp simulated (0.19 code a word)
) (
    input  logic       wclk,
    input  logic       wrst_n,
    input  logic [9:0] d,
    input  logic [9:0] e,
    input  logic       int_en_a,     // refclk level: integral path on
    input  logic       preset_tgl_a, // refclk toggle: load preset_a
    input  logic [7:0] preset_a,
    output logic       preset_ack,   // wclk: equals preset_tgl_a once loaded
    output logic [7:0] icode,
    output logic [7:0] icode_gray,   // for the refclk read-back (changes one bit a word while tracking)
    output logic [3:0] n_up,         // the last word's period votes (what the integral path adds)
    output logic [3:0] n_dn,
    output logic [3:0] e_up,         // the last word's edge votes (the replay compares them)
    output logic [3:0] e_dn,
    // band tracking
    input  logic       trk_a,        // refclk level: tracking allowed and the band this block's once it hops
    input  logic [3:0] band_seq_a,   // the sequencer's band (static from VERIFY on)
    output logic [3:0] band_trk,     // the band while band_own
    output logic       band_own,     // 1 from the first hop until trk_a falls
    output logic [3:0] band_gray,    // Gray copy of band_trk for the refclk read-back
    output logic [7:0] hops_gray,    // hops since reset, mod 256, Gray
    output logic       hop_up,       // this word's edge makes a hop (combinational, for the benches)
    output logic       hop_dn
);
    localparam int AW = 8 + FRAC;

    // input register: the words are valid at the wclk rising edge (demux load two ck periods before)
    logic [9:0] d_q, e_q;
    logic       d9_p, e9_p;  // previous word's newest bit and its edge sample
    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            d_q  <= '0;
            e_q  <= '0;
            d9_p <= 1'b0;
            e9_p <= 1'b0;
        end else begin
            d_q  <= d;
            e_q  <= e;
            d9_p <= d_q[9];
            e9_p <= e_q[9];
        end

    // ten edges in time order: edge 0 is previous d[9] -> d[0] (sample previous e[9]); edge k (1..9) is
    // d[k-1] -> d[k] (sample e[k-1])
    logic [9:0] b_old, b_new, edge_s;
    always_comb begin
        b_old[0] = d9_p;
        b_new[0]  = d_q[0];
        edge_s[0] = e9_p;
        for (int k = 1; k < 10; k++) begin
            b_old[k] = d_q[k-1];
            b_new[k]  = d_q[k];
            edge_s[k] = e_q[k-1];
        end
    end
    logic [9:0] up_v, dn_v;
    assign up_v = (b_old ^ b_new) & ~(edge_s ^ b_new);   // transition, edge sample = new bit: late
    assign dn_v = (b_old ^ b_new) & ~(edge_s ^ b_old);  // transition, edge sample = old bit: early

    // periods: edges (1, 2) (3, 4) (5, 6) (7, 8) of this word, and (9 of the previous word, 0 of this one)
    logic up9_p, dn9_p;  // the previous word's edge 9 (its e[8]) votes
    logic [4:0] pu, pd;
    always_comb begin
        for (int j = 0; j < 4; j++) begin
            pu[j] = up_v[2*j+1] | up_v[2*j+2];
            pd[j] = dn_v[2*j+1] | dn_v[2*j+2];
        end
        pu[4] = up9_p | up_v[0];
        pd[4] = dn9_p | dn_v[0];
    end
    logic [4:0] p_up, p_dn;
    assign p_up = pu & ~pd;
    assign p_dn = pd & ~pu;

    // the word's vote difference, -5..+5 (p_up and p_dn are disjoint): registered beside n_up, n_dn so the
    // accumulator's word adds one small signed number, not two counts
    function automatic logic signed [3:0] vdiff(input logic [4:0] u, input logic [4:0] v);
        logic signed [3:0] r;
        r = '0;
        for (int i = 0; i < 5; i++) r = r + $signed({3'b000, u[i]}) - $signed({3'b000, v[i]});
        return r;
    endfunction

    function automatic logic [3:0] popcount10(input logic [9:0] v);
        logic [3:0] s;
        s = '0;
        for (int i = 0; i < 10; i++) s = s + {3'b000, v[i]};
        return s;
    endfunction

    // synchronisers for the refclk controls
    logic en_s1, en_s2, tg_s1, tg_s2, tk_s1, tk_s2;
    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) {en_s1, en_s2, tg_s1, tg_s2, tk_s1, tk_s2} <= '0;
        else begin
            en_s1 <= int_en_a;
            en_s2 <= en_s1;
            tg_s1 <= preset_tgl_a;
            tg_s2 <= tg_s1;
            tk_s1 <= trk_a;
            tk_s2 <= tk_s1;
        end

    // band step in integral codes, D = 1 / (a + c S) (header), at the hop's threshold code
    function automatic logic [6:0] step_up(input logic [3:0] b);  // band b -> b + 1 at icode HI_TH (240)
        case (b)
            4'd0: return 7'd103;  4'd1: return 7'd99;  4'd2: return 7'd96;   4'd3: return 7'd93;
            4'd4: return 7'd90;   4'd5: return 7'd87;  4'd6: return 7'd85;   4'd7: return 7'd83;
            4'd8: return 7'd80;   4'd9: return 7'd78;  4'd10: return 7'd76;  4'd11: return 7'd74;
            4'd12: return 7'd72;  4'd13: return 7'd71; default: return 7'd69;
        endcase
    endfunction
    function automatic logic [6:0] step_dn(input logic [3:0] b);  // band b -> b - 1 at icode LO_TH (15)
        case (b)
            4'd1: return 7'd107;  4'd2: return 7'd104; 4'd3: return 7'd101;  4'd4: return 7'd98;
            4'd5: return 7'd95;   4'd6: return 7'd92;  4'd7: return 7'd89;   4'd8: return 7'd87;
            4'd9: return 7'd85;   4'd10: return 7'd83; 4'd11: return 7'd81;  4'd12: return 7'd79;
            4'd13: return 7'd77;  4'd14: return 7'd75; default: return 7'd73;
        endcase
    endfunction

    // a code at a threshold for N_HOP words in a row, while tracking with the integral path on and no preset
    // pending
    logic [4:0] hi_n, lo_n;
    logic       trk_ok;
    assign trk_ok = tk_s2 && en_s2 && (tg_s2 == preset_ack);
    assign hop_up = trk_ok && hi_n == 5'(N_HOP - 1) && icode >= 8'(HI_TH) && band_trk != 4'd15;
    assign hop_dn = trk_ok && lo_n == 5'(N_HOP - 1) && icode <= 8'(LO_TH) && band_trk != 4'd0;

    // vote register, then the accumulator (one pipeline stage each: the loop delay is two words)
    logic signed [3:0] dlt;  // the last word's n_up - n_dn
    logic [AW-1:0] acc;
    localparam logic signed [AW+1:0] ACC_MAX = $signed({2'b00, {AW{1'b1}}});

    // the hop's offset in accumulator units (its fraction kept): the band steps of the band in force are looked up
    // a word ahead (off_up, off_dn: registered from band_next, so they are band_trk's), and the hop tests are
    // from registers (hi_n, lo_n, icode, band_trk, the synchronised controls), so off is ready beside dlt
    logic signed [AW+1:0] off, off_up, off_dn;
    always_comb begin
        if (hop_up) off = off_up;
        else if (hop_dn) off = off_dn;
        else off = '0;
    end

    // acc_next = acc + dlt held at the rails; acc_trk = acc_next + off. Written as three sums side by side, acc +
    // dlt with no hop, up and down (the offsets are registers), the hop tests choosing among them at the end and
    // the rail cases beside them (rail + off is from registers): the same value in every case, one adder deep.
    // After a hop the code is >= 240 - 103 or <= 15 + 107: no wrap.
    logic signed [AW+1:0] s1, s_up, s_dn, s3;
    logic                 sat_hi, sat_lo;
    assign s1     = $signed({2'b00, acc}) + (AW+2)'(dlt);
    assign s_up   = $signed({2'b00, acc}) + (AW+2)'(dlt) + off_up;
    assign s_dn   = $signed({2'b00, acc}) + (AW+2)'(dlt) + off_dn;
    assign s3     = hop_up ? s_up : (hop_dn ? s_dn : s1);
    assign sat_hi = s1 > ACC_MAX;
    assign sat_lo = s1 < 0;

    logic [AW-1:0] acc_trk;
    always_comb begin
        if (sat_hi) acc_trk = AW'(ACC_MAX + off);                        // hold at the rails, then the hop
        else if (sat_lo) acc_trk = AW'(off);
        else acc_trk = s3[AW-1:0];
    end

    logic [7:0] icode_next;
    always_comb begin
        if (tg_s2 != preset_ack) icode_next = preset_a;
        else if (en_s2) icode_next = acc_trk[AW-1:FRAC];
        else icode_next = acc[AW-1:FRAC];
    end

    // the read-back copy: the registered icode when within a code of the copy, else one code toward it (one word
    // behind icode: the step and its Gray code are the word's only work on this path)
    logic [7:0] rb, rb_next;
    always_comb begin
        if ({1'b0, icode} > {1'b0, rb} + 9'd1) rb_next = rb + 8'd1;
        else if ({1'b0, icode} + 9'd1 < {1'b0, rb}) rb_next = rb - 8'd1;
        else rb_next = icode;
    end

    logic [7:0] hops;
    logic [3:0] band_next;
    logic [7:0] hops_next;
    assign band_next = !band_own ? (hop_up ? band_seq_a + 4'd1 : (hop_dn ? band_seq_a - 4'd1 : band_seq_a))
                                 : (hop_up ? band_trk + 4'd1 : (hop_dn ? band_trk - 4'd1 : band_trk));
    assign hops_next = (hop_up || hop_dn) ? hops + 8'd1 : hops;

    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            n_up       <= '0;
            n_dn       <= '0;
            dlt        <= '0;
            e_up       <= '0;
            e_dn       <= '0;
            up9_p      <= 1'b0;
            dn9_p      <= 1'b0;
            acc        <= {8'd128, {FRAC{1'b0}}};
            preset_ack <= 1'b0;
            icode      <= 8'd128;
            rb         <= 8'd128;
            icode_gray <= 8'd128 ^ 8'd64;
            hi_n       <= '0;
            lo_n       <= '0;
            band_trk   <= 4'd8;
            off_up     <= -$signed({{(AW-5-FRAC){1'b0}}, step_up(4'd8), {FRAC{1'b0}}});
            off_dn     <= $signed({{(AW-5-FRAC){1'b0}}, step_dn(4'd8), {FRAC{1'b0}}});
            band_own   <= 1'b0;
            band_gray  <= 4'd8 ^ 4'd4;
            hops       <= '0;
            hops_gray  <= '0;
        end else begin
            e_up  <= popcount10(up_v);
            e_dn  <= popcount10(dn_v);
            n_up  <= popcount10({5'b00000, p_up});
            n_dn  <= popcount10({5'b00000, p_dn});
            dlt   <= vdiff(p_up, p_dn);
            up9_p <= up_v[9];
            dn9_p <= dn_v[9];
            if (tg_s2 != preset_ack) begin
                acc        <= {preset_a, 1'b1, {(FRAC-1){1'b0}}};  // half an LSB: symmetric about the code
                preset_ack <= tg_s2;
            end else if (en_s2) begin
                acc <= acc_trk;
            end
            icode      <= icode_next;
            rb         <= rb_next;
            icode_gray <= rb_next ^ (rb_next >> 1);
            // threshold counts (saturating at N_HOP - 1); cleared by a hop and whenever tracking is off
            if (!trk_ok || hop_up || hop_dn) begin
                hi_n <= '0;
                lo_n <= '0;
            end else begin
                hi_n <= (icode < 8'(HI_TH)) ? 5'd0 : ((hi_n == 5'(N_HOP - 1)) ? hi_n : hi_n + 5'd1);
                lo_n <= (icode > 8'(LO_TH)) ? 5'd0 : ((lo_n == 5'(N_HOP - 1)) ? lo_n : lo_n + 5'd1);
            end
            // the band: the sequencer's until the first hop, this block's until tracking ends
            band_own  <= tk_s2 && (band_own || hop_up || hop_dn);
            band_trk  <= band_next;
            off_up    <= -$signed({{(AW-5-FRAC){1'b0}}, step_up(band_next), {FRAC{1'b0}}});
            off_dn    <= $signed({{(AW-5-FRAC){1'b0}}, step_dn(band_next), {FRAC{1'b0}}});
            band_gray <= band_next ^ (band_next >> 1);
            hops      <= hops_next;
            hops_gray <= hops_next ^ (hops_next >> 1);
        end
endmodule
