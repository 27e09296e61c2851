// fogrx_fcount: word-clock edge counter read in the refclk domain.
// A W-bit Gray counter runs on wclk (one bit changes an edge), so a refclk sample taken mid-change reads the
// old or the new count, never a mix. Two refclk flops resolve metastability; the binary value is registered.
// The sequencer takes the difference of two reads N refclk cycles apart: the wclk edges in that interval, to
// within one edge (architecture, lock budget: 64 cycles = 1.6 %). The one module with two clocks: the
// synchroniser's own crossing.
module fogrx_fcount #(
    parameter int W = 10  // 2^10 > 307 = 256 cycles x 1.2 (fastest ring over target): one wrap at most a window
) (
    input  logic         wclk,
    input  logic         wrst_n,  // wclk-domain reset (fogrx_rsync)
    input  logic         refclk,
    input  logic         rst_n,   // refclk-domain reset (fogrx_rsync)
    output logic [W-1:0] count    // refclk domain, binary, mod 2^W
);
    // wclk side: binary count and its Gray code, both flops (the Gray output must not glitch)
    logic [W-1:0] bin_w, gray_w, bin_next;
    assign bin_next = bin_w + 1'b1;
    always_ff @(posedge wclk or negedge wrst_n)
        if (!wrst_n) begin
            bin_w  <= '0;
            gray_w <= '0;
        end else begin
            bin_w  <= bin_next;
            gray_w <= bin_next ^ (bin_next >> 1);
        end

    // refclk side: two-flop synchroniser, then Gray to binary
    logic [W-1:0] s1, s2, bin_r;
    always_comb
        for (int i = 0; i < W; i++) bin_r[i] = ^(s2 >> i);  // Gray to binary
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            s1    <= '0;
            s2    <= '0;
            count <= '0;
        end else begin
            s1    <= gray_w;
            s2    <= s1;
            count <= bin_r;
        end
endmodule
