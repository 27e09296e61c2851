// fogrx_seq: the training sequencer (refclk, 125 MHz). It runs on the reference because the word clock jumps
// while bands change.
//
//   START   vco_start high (through reset and 16 cycles after), pd_en low
//   RING    32 cycles for the ring to run
//   BAND    binary search on the 16 bands at mid icode (64-cycle counts of wclk, target 64; ring slow -> keep
//           the bit) for bits 3 to 1; then the pick: band b | 1 counted over 256 cycles, then its neighbour on
//           the side of its error, the nearer kept (bit 0 and the band for drift: of the bands that hold 625 MHz,
//           the one whose mid icode is nearest, leaving the integral range for drift). Beside it, the
//           power comparison's trim search (pc_cal = 1, boost 0, one settling window with no decision while the
//           front end's loops start, then 5 windows MSB first, keep a bit at pcmp_q = 1).
//   INT     the integral code by a redundant search: each trial moves icode by its count error times the codes
//           one count is worth (nominal LSB 0.055 %: 14 codes a count at 128 cycles, 7 at 256), either way and by
//           more than an earlier count's error, so no early decision is final (design review R4). Trials: the
//           pick's 256-cycle count at icode 128, then 128, then 256 cycles. A result whose top four bits are all
//           ones (all zeros) steps the band up (down) and redoes the search (from the pick's count when it
//           counted that band, else from a 128-cycle count at icode 128), twice at most, then band_fail.
//           Beside it, the boost search (from code 0, one code a window: 64 cycles and two for the decision; hold at
//           the first code with pcmp_q = 1, boost_unmet at code 7 unmet).
//   VERIFY  a 256-cycle count of the final frequency: pass at |count - 256| <= 1 (|df| < 0.8 %), and a count
//           one off still moves icode by 7 codes (half the window: |df| < about 0.45 % after it); otherwise
//           correct and count again, three counts at most (a correction into a rail is a rail, as in INT).
//   PLOCK   pd_en high, the integral path on (the preset is already loaded by req/ack), 160 cycles
//   PRBS    the checker in sync, then 128 cycles with no error and no loss of sync; a failed check goes back
//           to PLOCK (the integral path may still be taking a frequency error), three checks, then prbs_fail
//   LOCK    lock = 1; a loss of sync after lock restarts. trk is high in LOCK without a band override: fogrx_cdr
//           then tracks the ring's drift by band steps and owns the band from its first hop (design review L4)
//   FAIL    training stopped (band_fail, or the restarts used up); leaves on reset or a register restart
//
// Timing (docs/design-notes.md, logic, "Timing closure at the slow corner"): a trial's arithmetic takes its own
// refclk cycle. TP_COUNT registers the count difference (cdiff); TP_DIFF the count error (delta = cdiff - twin);
// TP_CALC the clamped products (count error times the codes a count is worth), |delta| and the sign and pass
// tests; TP_CALC2 the pick between two bands and the new codes' differences (icode less the product); TP_CALC3
// those held to 0..255; TP_DONE only decides from registers. A trial ends four cycles (32 ns) later than with the
// decision taken from the count directly.
//
// pd_en is low in START to VERIFY (every state that counts frequency: design review R5). Every state but LOCK
// and FAIL has a cycle limit with its own flag; a time-out, a failed verify, a failed PRBS check or a loss of
// lock restarts from RING, MAX_RESTART times at most, then FAIL with restart_limit (no livelock).
module fogrx_seq #(
    parameter int MAX_RESTART = 2,
    parameter int SETTLE      = 8,    // cycles after a code change before counting: ring code settling
                                      // (vco t_code, DAC tail ~25 ns) plus the fcount synchroniser (3 cycles)
    parameter int PLOCK_CYC   = 160,  // phase lock: 1.3 us (budget 2 us); the CDR acquires in < 100 UI
    parameter int CHK_CYC     = 128,  // PRBS check: 1280 bits, ten PRBS7 periods
    parameter int PRBS_TRY    = 3,    // PRBS checks (each after another PLOCK) before prbs_fail and a restart
    // the comparison's window (docs/interfaces.md, "The power comparison"): hold A is taken at the start of
    // cycle PB_CYC and the comparator fires at the start of cycle WIN_CYC - 1, 38 cycles (380 UI) later: within
    // one UI of three PRBS7 periods (381 UI), so both holds end at the same phase of the training pattern and its
    // ripple on the held powers cancels in the comparison (design notes, the time-shared comparison)
    parameter int WIN_CYC     = 64,   // 512 ns a window, and two cycles to read the decision (below)
    parameter int PB_CYC      = 25    // phase A: cycles 0..24 (200 ns, about 4 squarer time constants)
) (
    input  logic        clk,          // refclk
    input  logic        rst_n,        // synchronised reset
    input  logic [9:0]  count,        // fogrx_fcount: wclk edges, mod 1024
    input  logic        pcmp_q,       // power comparison, registered at each window's end (pq)
    input  logic        preset_ack_a, // wclk toggle from fogrx_cdr
    input  logic        synced_a,     // wclk level from fogrx_prbs
    input  logic        err_any_a,    // wclk level from fogrx_prbs
    // overrides and controls (fogrx_regs)
    input  logic        ovr_band,
    input  logic [3:0]  band_ovr,
    input  logic        ovr_boost,
    input  logic [2:0]  boost_ovr,
    input  logic        ovr_icode,
    input  logic [7:0]  icode_ovr,
    input  logic        hold,         // integral path frozen
    input  logic        skip_prbs,    // lock after phase lock without the PRBS check (traffic that is not PRBS7)
    input  logic        restart,      // one-cycle pulse: train again, restarts and flags cleared
    // to the lane
    output logic [3:0]  band,
    output logic [2:0]  boost,
    output logic        pd_en,
    output logic        pc_sel,
    output logic        pc_cal,
    output logic [4:0]  trim,
    output logic        pcmp_ck,
    output logic        vco_start,
    // to fogrx_cdr / fogrx_prbs
    output logic [7:0]  preset,
    output logic        preset_tgl,
    output logic        int_en,
    output logic        chk_en,
    // status
    output logic        lock,
    output logic [15:0] flags,
    output logic [3:0]  state,
    output logic        counting,     // a frequency count is running
    output logic [7:0]  icode_seq,    // the sequencer's icode (its last preset)
    output logic [1:0]  restarts,
    output logic        trk           // band tracking allowed (LOCK, no band override); fogrx_cdr synchronises it
);
    // ---------------------------------------------------------------- states
    localparam logic [3:0] S_START = 4'd0, S_RING = 4'd1, S_BAND = 4'd2, S_INT = 4'd3, S_VERIFY = 4'd4,
                           S_PLOCK = 4'd5, S_PRBS = 4'd6, S_LOCK = 4'd7, S_FAIL = 4'd8;
    // flag bits
    localparam int F_BAND_FAIL = 0, F_BOOST_UNMET = 1, F_VERIFY_FAIL = 2, F_PRBS_FAIL = 3, F_LOCK_LOST = 4,
                   F_RESTART_LIMIT = 5, F_TO_RING = 6, F_TO_BAND = 7, F_TO_INT = 8, F_TO_VERIFY = 9,
                   F_TO_PLOCK = 10, F_TO_PRBS = 11, F_TO_TRIM = 12, F_TO_BOOST = 13, F_TO_START = 14,
                   F_NO_WCLK = 15;

    // state limits (cycles): each above the state's longest normal run
    function automatic logic [11:0] limit_of(input logic [3:0] s);
        case (s)
            S_START:  return 12'd64;    // 16
            S_RING:   return 12'd64;    // 32
            S_BAND:   return 12'd1024;  // 3 x (64 + 10) + 2 x (256 + 10) = 754, + handshakes
            S_INT:    return 12'd2047;  // 3 band attempts x (128 + 128 + 256 + 3 x 14) = 1662
            S_VERIFY: return 12'd1024;  // 3 x (256 + 14) = 810
            S_PLOCK:  return 12'd1024;  // 160, and the boost search's end (8 windows from INT's start)
            S_PRBS:   return 12'd512;   // sync (a few words) + 128 + 6
            default:  return 12'd4095;  // LOCK, FAIL: no limit
        endcase
    endfunction

    // ---------------------------------------------------------------- synchronisers (wclk -> refclk)
    logic ack_s1, ack_s, syn_s1, syn_s, err_s1, err_s;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {ack_s1, ack_s, syn_s1, syn_s, err_s1, err_s} <= '0;
        else begin
            ack_s1 <= preset_ack_a;
            ack_s  <= ack_s1;
            syn_s1 <= synced_a;
            syn_s  <= syn_s1;
            err_s1 <= err_any_a;
            err_s  <= err_s1;
        end

    // ---------------------------------------------------------------- arithmetic helpers
    // The icode step, icode - delta x g (delta clamped to +-15 counts, result clamped to 0..255), in two halves
    // of a refclk cycle each: the clamped product (|p| <= 210), then the difference and its clamp.
    function automatic logic signed [8:0] step_prod(input logic signed [10:0] dl, input logic [4:0] g);
        logic signed [10:0] dc;
        logic signed [12:0] p;
        dc = (dl > 11'sd15) ? 11'sd15 : ((dl < -11'sd15) ? -11'sd15 : dl);
        p  = dc * $signed({8'd0, g});
        return p[8:0];
    endfunction
    function automatic logic signed [9:0] step_dif(input logic [7:0] ic, input logic signed [8:0] p);
        return $signed({2'd0, ic}) - 10'(p);
    endfunction
    function automatic logic [7:0] step_sat(input logic signed [9:0] r);
        if (r < 0) return 8'd0;
        else if (r > 10'sd255) return 8'd255;
        else return r[7:0];
    endfunction
    function automatic logic [10:0] abs11(input logic signed [10:0] v);
        return (v < 0) ? -v : v;
    endfunction

    // ---------------------------------------------------------------- registers
    logic [3:0]  st;
    logic [11:0] stmr;        // cycles in the current state
    logic [4:0]  stt;         // START/RING/PRBS/PLOCK local timer (shares tcnt below where idle)
    // trial engine
    localparam logic [3:0] TP_IDLE = 4'd0, TP_LOAD = 4'd1, TP_SETTLE = 4'd2, TP_COUNT = 4'd3, TP_DONE = 4'd4,
                           TP_CALC = 4'd5, TP_CALC2 = 4'd6, TP_DIFF = 4'd7, TP_CALC3 = 4'd8;
    logic [3:0]  tp;
    logic [8:0]  tcnt;
    logic [8:0]  twin;        // 64, 128 or 256
    logic [9:0]  c0;
    logic [9:0]  cdiff;       // count - c0, mod 1024
    logic signed [10:0] delta;  // count - window, valid in TP_DONE
    // searches
    logic [3:0]  band_r;
    logic [7:0]  icode_r;
    logic [1:0]  bbit;
    logic [1:0]  bph;         // 0 SAR, 1 pick: measure b, 2 pick: measure the neighbour
    logic signed [10:0] d_a;  // the pick's first count error
    logic        nb_v;        // the pick measured a second band: nb_b, its count error nb_d at icode 128
    logic [3:0]  nb_b;
    logic signed [10:0] nb_d;
    logic [1:0]  iph;         // integral trial index: 0 = I1 (128), 1 = I2 (128), 2 = I3 (256)
    logic [1:0]  rails;       // band retries used
    logic [1:0]  vtry;
    logic [7:0]  ptmr;        // PLOCK / PRBS timer
    logic        pp;          // PRBS: 0 waiting for sync, 1 in the window
    logic [1:0]  prtry;       // PRBS checks failed since VERIFY
    logic        boost_go;    // INT reached: the boost search may start
    // comparison window engine
    localparam logic [1:0] W_IDLE = 2'd0, W_TRIM = 2'd1, W_BOOST = 2'd2;
    logic [1:0]  wm;
    logic [6:0]  wcnt;
    logic [2:0]  tbit;
    logic        tlead;       // the trim search's settling window: no pcmp_ck, no decision
    logic [4:0]  trim_r;
    logic [2:0]  boost_r;
    logic        trim_done, boost_done;
    logic [9:0]  wtmr;

    assign state     = st;
    assign counting  = (tp == TP_COUNT);
    assign icode_seq = icode_r;
    assign trim      = trim_r;
    assign pc_cal    = (wm == W_TRIM);

    // boost and band outputs: registered, overrides applied. lock too (one cycle after the state: it goes to a
    // host's flop with half the period left, flow/fogrx_logic.sdc)
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band  <= 4'd8;
            boost <= 3'd0;
            trk   <= 1'b0;
            lock  <= 1'b0;
        end else begin
            lock  <= (st == S_LOCK);
            band  <= ovr_band ? band_ovr : band_r;
            boost <= ovr_boost ? boost_ovr : boost_r;
            trk   <= (st == S_LOCK) && !ovr_band && !restart;
        end

    // window engine next values. A window is cycles 0 .. WIN_CYC - 1 as before (the code from cycle 0, pc_sel from
    // PB_CYC, pcmp_ck in cycle WIN_CYC - 1 = W_CK), then cycles WIN_CYC and W_LAST = WIN_CYC + 1: pq, a flop with
    // pcmp_q at its input and nothing else, takes the decision at the second edge after the strobe's (the end of
    // cycle WIN_CYC), and the engine reads pq at the end of W_LAST. The comparator's SR latch holds q from one
    // strobe to the next, so the comparator has a cycle and its 6 ns budget (flow/fogrx_logic.sdc) to decide, a
    // two-cycle path for the flow; the 25 and 38 cycles of the window's phases are kept (docs/interfaces.md, the
    // power comparison).
    localparam logic [6:0] W_LAST = 7'(WIN_CYC + 1), W_CK = 7'(WIN_CYC - 1), W_PB = 7'(PB_CYC);
    logic [6:0] wcnt_n;
    assign wcnt_n = (wcnt == W_LAST) ? 7'd0 : wcnt + 7'd1;
    logic pq;  // pcmp_q, every edge; read at the end of W_LAST, so it holds the sample of the second edge after the
               // strobe's
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pq <= 1'b0;
        else pq <= pcmp_q;

    // search arithmetic on the finished trial (delta): SAR band, the pick between two bands, the icode steps.
    // TP_CALC registers the products and tests from delta and the search registers, TP_CALC2 the codes'
    // differences from those, TP_CALC3 the codes; none of their inputs changes in those cycles, so in TP_DONE
    // every one of them is delta's.
    logic [3:0] sar_nb, pick_b, other_b;
    logic signed [10:0] other_d;
    logic [10:0] adelta, ad_a;                 // |delta| (TP_CALC), |d_a| (taken with d_a)
    logic       pick_own;                      // |delta| < |d_a|: the pick keeps the band it counted last
    assign pick_own = adelta < ad_a;
    logic signed [8:0] p_ni, p_d7, p_a7, p_n7;  // products: delta x (7 or 14), delta x 7, d_a x 7, nb_d x 7
    logic       d_pass, d_zero, d_neg, d_pos;  // |delta| <= 1, delta = 0, < 0, > 0
    logic signed [9:0] r_ni, r_d7, r_a7, r_n7; // the codes' differences (TP_CALC2)
    logic       pick_own_q;
    logic [7:0] ni, i1, pick_i, other_i;       // the new codes (TP_CALC3)
    logic       ni_rail;                       // ni's top four bits all ones or all zeros
    assign ni_rail = (ni[7:4] == 4'hF) || (ni[7:4] == 4'h0);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sar_nb <= '0; pick_b <= '0; other_b <= '0; other_d <= '0; adelta <= '0;
            p_ni <= '0; p_d7 <= '0; p_a7 <= '0; p_n7 <= '0;
            d_pass <= 1'b0; d_zero <= 1'b0; d_neg <= 1'b0; d_pos <= 1'b0;
            r_ni <= '0; r_d7 <= '0; r_a7 <= '0; r_n7 <= '0; pick_own_q <= 1'b0;
            ni <= '0; i1 <= '0; pick_i <= '0; other_i <= '0;
        end else begin
            // TP_CALC
            sar_nb <= band_r;
            if (delta >= 0) sar_nb[bbit] <= 1'b0;
            adelta <= abs11(delta);
            p_ni   <= (twin == 9'd256) ? step_prod(delta, 5'd7) : step_prod(delta, 5'd14);
            p_d7   <= step_prod(delta, 5'd7);
            p_a7   <= step_prod(d_a, 5'd7);
            p_n7   <= step_prod(nb_d, 5'd7);
            d_pass <= abs11(delta) <= 11'd1;
            d_zero <= delta == 0;
            d_neg  <= delta < 0;
            d_pos  <= delta > 0;
            // TP_CALC2
            if (pick_own) begin
                pick_b  <= band_r;
                other_b <= (d_a < 0) ? band_r - 4'd1 : band_r + 4'd1;  // the pick's other band and its count,
                other_d <= d_a;                                       // for a rail step into it
            end else begin
                pick_b  <= (d_a < 0) ? band_r - 4'd1 : band_r + 4'd1;
                other_b <= band_r;
                other_d <= delta;
            end
            pick_own_q <= pick_own;
            r_ni    <= step_dif(icode_r, p_ni);
            r_d7    <= step_dif(8'd128, p_d7);
            r_a7    <= step_dif(8'd128, p_a7);
            r_n7    <= step_dif(8'd128, p_n7);
            // TP_CALC3
            ni      <= step_sat(r_ni);
            i1      <= step_sat(r_d7);
            pick_i  <= pick_own_q ? step_sat(r_d7) : step_sat(r_a7);
            other_i <= step_sat(r_n7);
        end

    // ---------------------------------------------------------------- main FSM, trial engine, window engine
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= S_START;
            stmr      <= '0;
            stt       <= '0;
            tp        <= TP_IDLE;
            tcnt      <= '0;
            twin      <= 9'd64;
            c0        <= '0;
            cdiff     <= '0;
            delta     <= '0;
            band_r    <= 4'd8;
            icode_r   <= 8'd128;
            bbit      <= 2'd3;
            bph       <= '0;
            d_a       <= '0;
            ad_a      <= '0;
            nb_v      <= 1'b0;
            nb_b      <= '0;
            nb_d      <= '0;
            iph       <= '0;
            rails     <= '0;
            vtry      <= '0;
            ptmr      <= '0;
            pp        <= 1'b0;
            prtry     <= '0;
            boost_go  <= 1'b0;
            preset    <= 8'd128;
            preset_tgl<= 1'b0;
            int_en    <= 1'b0;
            chk_en    <= 1'b0;
            pd_en     <= 1'b0;
            vco_start <= 1'b1;
            flags     <= '0;
            restarts  <= '0;
            wm        <= W_IDLE;
            wcnt      <= '0;
            tbit      <= 3'd4;
            tlead     <= 1'b0;
            trim_r    <= '0;
            boost_r   <= '0;
            trim_done <= 1'b0;
            boost_done<= 1'b0;
            wtmr      <= '0;
            pc_sel    <= 1'b0;
            pcmp_ck   <= 1'b0;
        end else begin
            // ---------------- defaults
            stmr <= (stmr == 12'hFFF) ? stmr : stmr + 12'd1;

            // ---------------- trial engine: load icode, settle, count twin cycles, delta = count - twin
            case (tp)
                TP_LOAD:   if (ack_s == preset_tgl) begin tp <= TP_SETTLE; tcnt <= '0; end
                TP_SETTLE: if (tcnt == 9'(SETTLE - 1)) begin tp <= TP_COUNT; tcnt <= 9'd1; c0 <= count; end
                           else tcnt <= tcnt + 9'd1;
                TP_COUNT:  if (tcnt == twin) begin
                               tp    <= TP_DIFF;
                               cdiff <= count - c0;
                               if (count == c0) flags[F_NO_WCLK] <= 1'b1;
                           end else tcnt <= tcnt + 9'd1;
                TP_DIFF:   begin tp <= TP_CALC; delta <= $signed({1'b0, cdiff}) - $signed({2'b00, twin}); end
                TP_CALC:   tp <= TP_CALC2;
                TP_CALC2:  tp <= TP_CALC3;
                TP_CALC3:  tp <= TP_DONE;
                TP_DONE:   tp <= TP_IDLE;
                default:   ;
            endcase

            // ---------------- comparison window engine (WIN_CYC-cycle windows; docs/interfaces.md)
            if (wm != W_IDLE) begin
                wcnt    <= wcnt_n;
                wtmr    <= wtmr + 10'd1;
                pc_sel  <= (wcnt_n >= W_PB);
                pcmp_ck <= (wcnt_n == W_CK) && !tlead;
                if (wcnt == W_LAST) begin  // the window's end: read the decision, change the code for cycle 0
                    if (wm == W_TRIM && tlead) tlead <= 1'b0;   // settled: the MSB's window follows
                    else if (wm == W_TRIM) begin
                        if (!pq) trim_r[tbit] <= 1'b0;
                        if (tbit == 3'd0) begin
                            wm <= W_IDLE; trim_done <= 1'b1; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
                        end else begin
                            trim_r[tbit - 3'd1] <= 1'b1;
                            tbit <= tbit - 3'd1;
                        end
                    end else begin
                        if (pq) begin
                            wm <= W_IDLE; boost_done <= 1'b1; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
                        end else if (boost_r == 3'd7) begin
                            wm <= W_IDLE; boost_done <= 1'b1; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
                            flags[F_BOOST_UNMET] <= 1'b1;
                        end else boost_r <= boost_r + 3'd1;
                    end
                end
                if (wm == W_TRIM && wtmr == 10'd480) begin  // 6 x 66 = 396
                    flags[F_TO_TRIM] <= 1'b1; wm <= W_IDLE; trim_done <= 1'b1; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
                end
                if (wm == W_BOOST && wtmr == 10'd600) begin  // 8 x 66 = 528
                    flags[F_TO_BOOST] <= 1'b1; wm <= W_IDLE; boost_done <= 1'b1; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
                end
            end else if (boost_go && trim_done && !boost_done) begin
                if (ovr_boost) boost_done <= 1'b1;
                else begin
                    wm <= W_BOOST; wcnt <= '0; wtmr <= '0; boost_r <= 3'd0; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
                end
            end

            // ---------------- main FSM
            case (st)
                S_START: begin
                    if (stt == 5'd15) begin
                        vco_start <= 1'b0; st <= S_RING; stmr <= '0; stt <= '0;
                    end else stt <= stt + 5'd1;
                end
                S_RING: begin
                    if (stt == 5'd31) begin
                        st <= S_BAND; stmr <= '0; stt <= '0;
                        // trim search beside the band search
                        wm <= W_TRIM; wcnt <= '0; wtmr <= '0; tbit <= 3'd4; trim_r <= 5'b10000; tlead <= 1'b1;
                        trim_done <= 1'b0; boost_done <= 1'b0; boost_r <= '0; boost_go <= 1'b0;
                        pc_sel <= 1'b0; pcmp_ck <= 1'b0;
                        icode_r <= 8'd128; rails <= '0; nb_v <= 1'b0;
                        if (ovr_band) begin
                            band_r <= band_ovr; bph <= 2'd1;  // the override's count at mid icode
                            twin <= 9'd256;
                        end else begin
                            band_r <= 4'b1000; bbit <= 2'd3; bph <= 2'd0;
                            twin <= 9'd64;
                        end
                        if (preset != 8'd128) begin
                            preset <= 8'd128; preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
                        end else begin
                            tp <= TP_SETTLE; tcnt <= '0;
                        end
                    end else stt <= stt + 5'd1;
                end
                S_BAND: if (tp == TP_DONE) begin
                    case (bph)
                        2'd0: begin  // SAR: ring slow (count < target) keeps the bit
                            if (bbit == 2'd1) begin  // bit 0 is the pick's: it counts b | 1, then a neighbour
                                band_r <= sar_nb | 4'd1; bph <= 2'd1; twin <= 9'd256;
                            end else begin
                                band_r <= sar_nb | (4'd1 << (bbit - 2'd1)); bbit <= bbit - 2'd1; twin <= 9'd64;
                            end
                            tp <= TP_SETTLE; tcnt <= '0;
                        end
                        2'd1: begin  // the band's own 128-cycle count; try the neighbour on the side of the error
                            d_a <= delta;
                            ad_a <= adelta;
                            if (!ovr_band && d_neg && band_r != 4'd15) begin
                                band_r <= band_r + 4'd1; bph <= 2'd2; tp <= TP_SETTLE; tcnt <= '0;
                            end else if (!ovr_band && d_pos && band_r != 4'd0) begin
                                band_r <= band_r - 4'd1; bph <= 2'd2; tp <= TP_SETTLE; tcnt <= '0;
                            end else begin  // this band: its count is I1 of the integral search
                                icode_r <= i1;
                                st <= S_INT; stmr <= '0; iph <= 2'd1; boost_go <= 1'b1;
                                twin <= 9'd128;
                                preset <= i1;
                                preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
                            end
                        end
                        default: begin  // keep the neighbour when its count is nearer the target
                            band_r <= pick_b;
                            icode_r <= pick_i;
                            nb_v <= 1'b1; nb_b <= other_b; nb_d <= other_d;
                            st <= S_INT; stmr <= '0; iph <= 2'd1; boost_go <= 1'b1;
                            twin <= 9'd128;
                            preset <= pick_i;
                            preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
                        end
                    endcase
                end
                S_INT: if (tp == TP_DONE) begin
                    icode_r <= ni;
                    if (iph == 2'd0) begin          // I1 after a band step
                        iph <= 2'd1; twin <= 9'd128;
                        preset <= ni; preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
                    end else if (iph == 2'd1) begin // I2 done
                        iph <= 2'd2; twin <= 9'd256;
                        preset <= ni; preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
                    end else begin                  // I3 done: the rails
                        if (ni_rail) rail_step(ni[7]);
                        else begin
                            st <= S_VERIFY; stmr <= '0; vtry <= '0; twin <= 9'd256;
                            preset <= ni; preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
                        end
                    end
                end
                S_VERIFY: if (tp == TP_DONE) begin
                    if (d_pass) begin
                        // pass; a count one off still moves icode half the window's width (7 codes, 0.4 %)
                        st <= S_PLOCK; stmr <= '0; ptmr <= '0; prtry <= '0;
                        pd_en <= 1'b1;
                        if (ovr_icode) begin
                            preset <= icode_ovr; preset_tgl <= ~preset_tgl; icode_r <= icode_ovr;
                        end else if (!d_zero) begin
                            preset <= ni; preset_tgl <= ~preset_tgl; icode_r <= ni;
                        end
                    end else if (vtry == 2'd2) begin
                        flags[F_VERIFY_FAIL] <= 1'b1;
                        fail_flag_set(F_VERIFY_FAIL);
                    end else if (ni_rail) begin  // a correction into a rail
                        rail_step(ni[7]);
                    end else begin
                        icode_r <= ni; vtry <= vtry + 2'd1;
                        preset <= ni; preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
                    end
                end
                S_PLOCK: begin
                    pd_en <= 1'b1;
                    int_en <= (ack_s == preset_tgl) && !hold && !ovr_icode;
                    ptmr <= (ptmr == 8'hFF) ? ptmr : ptmr + 8'd1;
                    if (ptmr >= 8'(PLOCK_CYC) && boost_done && ack_s == preset_tgl) begin
                        stmr <= '0; ptmr <= '0; pp <= 1'b0;
                        if (skip_prbs) st <= S_LOCK;
                        else begin st <= S_PRBS; chk_en <= 1'b1; end
                    end
                end
                S_PRBS: begin
                    int_en <= !hold && !ovr_icode;
                    if (!pp) begin
                        if (syn_s) begin pp <= 1'b1; ptmr <= '0; end
                    end else begin
                        ptmr <= ptmr + 8'd1;
                        // + 6 cycles: err_any's crossing
                        if (!syn_s || (ptmr == 8'(CHK_CYC + 6) && err_s)) begin
                            if (prtry == 2'(PRBS_TRY - 1)) begin
                                flags[F_PRBS_FAIL] <= 1'b1;
                                fail_flag_set(F_PRBS_FAIL);
                            end else begin  // the integral path may still be taking a frequency error
                                prtry <= prtry + 2'd1;
                                st <= S_PLOCK; stmr <= '0; ptmr <= '0; chk_en <= 1'b0;
                            end
                        end else if (ptmr == 8'(CHK_CYC + 6)) begin
                            st <= S_LOCK; stmr <= '0;
                        end
                    end
                end
                S_LOCK: begin
                    int_en <= !hold && !ovr_icode;
                    if (!skip_prbs && !syn_s) begin
                        flags[F_LOCK_LOST] <= 1'b1;
                        fail_flag_set(F_LOCK_LOST);
                    end
                end
                default: begin  // S_FAIL
                    pd_en <= 1'b0; int_en <= 1'b0; chk_en <= 1'b0;
                end
            endcase

            // ---------------- state time-outs
            if (st != S_LOCK && st != S_FAIL && stmr == limit_of(st)) begin
                case (st)
                    S_START:  flags[F_TO_START]  <= 1'b1;
                    S_RING:   flags[F_TO_RING]   <= 1'b1;
                    S_BAND:   flags[F_TO_BAND]   <= 1'b1;
                    S_INT:    flags[F_TO_INT]    <= 1'b1;
                    S_VERIFY: flags[F_TO_VERIFY] <= 1'b1;
                    S_PLOCK:  flags[F_TO_PLOCK]  <= 1'b1;
                    default:  flags[F_TO_PRBS]   <= 1'b1;
                endcase
                fail_flag_set(0);
            end

            // ---------------- a register restart: everything from START's end, flags and restarts cleared
            if (restart) begin
                st <= S_RING; stmr <= '0; stt <= '0; tp <= TP_IDLE; flags <= '0; restarts <= '0;
                pd_en <= 1'b0; int_en <= 1'b0; chk_en <= 1'b0; wm <= W_IDLE; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
            end
        end
    end

    // An integral result in a rail (top four bits all ones: hi = 1, all zeros: hi = 0): step the band toward that
    // rail and search again from mid icode (INT; when the band pick counted that band, its count is the first
    // trial), twice at most; a third rail, a rail at band 0 or 15 or an
    // overridden band is band_fail (FAIL, no restart: the same search would repeat, design review R4).
    task automatic rail_step(input logic hi);
        if (rails == 2'd2 || ovr_band || (hi ? band_r == 4'd15 : band_r == 4'd0)) begin
            flags[F_BAND_FAIL] <= 1'b1;
            st <= S_FAIL; stmr <= '0;
        end else begin
            rails <= rails + 2'd1;
            band_r <= hi ? band_r + 4'd1 : band_r - 4'd1;
            preset_tgl <= ~preset_tgl; tp <= TP_LOAD;
            st <= S_INT; stmr <= '0;
            if (nb_v && nb_b == (hi ? band_r + 4'd1 : band_r - 4'd1)) begin
                // the pick counted this band at icode 128 over 256 cycles already: that count stands for the
                // first two trials, the 256-cycle trial comes next (one band retry costs ~4.4 us, not 6.6)
                icode_r <= other_i; preset <= other_i; iph <= 2'd2; twin <= 9'd256; nb_v <= 1'b0;
            end else begin
                icode_r <= 8'd128; preset <= 8'd128; iph <= 2'd0; twin <= 9'd128;
            end
        end
    endtask

    // A failure: restart from RING if restarts remain, else FAIL. Written as a task so every caller does the same.
    task automatic fail_flag_set(input int unused);
        if (restarts == 2'(MAX_RESTART)) begin
            flags[F_RESTART_LIMIT] <= 1'b1;
            st <= S_FAIL;
        end else begin
            restarts <= restarts + 2'd1;
            st <= S_RING;
        end
        stmr <= '0; stt <= '0; tp <= TP_IDLE;
        pd_en <= 1'b0; int_en <= 1'b0; chk_en <= 1'b0;
        wm <= W_IDLE; pc_sel <= 1'b0; pcmp_ck <= 1'b0;
    endtask
endmodule
