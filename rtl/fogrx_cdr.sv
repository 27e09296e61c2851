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
module fogrx_cdr #(
    parameter int FRAC = 3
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
    output logic [3:0] e_dn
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

    function automatic logic [3:0] popcount10(input logic [9:0] v);
        logic [3:0] s;
        s = '0;
        for (int i = 0; i < 10; i++) s = s + {3'b000, v[i]};
        return s;
    endfunction

    // synchronisers for the refclk controls
    logic en_s1, en_s2, tg_s1, tg_s2;
    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) {en_s1, en_s2, tg_s1, tg_s2} <= '0;
        else begin
            en_s1 <= int_en_a;
            en_s2 <= en_s1;
            tg_s1 <= preset_tgl_a;
            tg_s2 <= tg_s1;
        end

    // vote register, then the accumulator (one pipeline stage each: the loop delay is two words)
    logic [AW-1:0] acc;
    logic signed [AW+1:0] acc_sum;
    assign acc_sum = $signed({2'b00, acc}) + $signed({{(AW-2){1'b0}}, n_up}) - $signed({{(AW-2){1'b0}}, n_dn});

    logic [AW-1:0] acc_next;
    always_comb begin
        if (acc_sum < 0) acc_next = '0;                                  // hold at the rails
        else if (acc_sum > $signed({2'b00, {AW{1'b1}}})) acc_next = {AW{1'b1}};
        else acc_next = acc_sum[AW-1:0];
    end

    logic [7:0] icode_next;
    always_comb begin
        if (tg_s2 != preset_ack) icode_next = preset_a;
        else if (en_s2) icode_next = acc_next[AW-1:FRAC];
        else icode_next = acc[AW-1:FRAC];
    end

    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            n_up       <= '0;
            n_dn       <= '0;
            e_up       <= '0;
            e_dn       <= '0;
            up9_p      <= 1'b0;
            dn9_p      <= 1'b0;
            acc        <= {8'd128, {FRAC{1'b0}}};
            preset_ack <= 1'b0;
            icode      <= 8'd128;
            icode_gray <= 8'd128 ^ 8'd64;
        end else begin
            e_up  <= popcount10(up_v);
            e_dn  <= popcount10(dn_v);
            n_up  <= popcount10({5'b00000, p_up});
            n_dn  <= popcount10({5'b00000, p_dn});
            up9_p <= up_v[9];
            dn9_p <= dn_v[9];
            if (tg_s2 != preset_ack) begin
                acc        <= {preset_a, 1'b1, {(FRAC-1){1'b0}}};  // half an LSB: symmetric about the code
                preset_ack <= tg_s2;
            end else if (en_s2) begin
                acc <= acc_next;
            end
            icode      <= icode_next;
            icode_gray <= icode_next ^ (icode_next >> 1);
        end
endmodule
