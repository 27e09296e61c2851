// fogrx_rsync: reset synchroniser, one per clock domain (refclk, wclk).
// rst_n asserts asynchronously and releases two edges of clk later, so no flop of the domain sees a release
// inside its recovery window (wclk is asynchronous to the bench's reset).
module fogrx_rsync (
    input  logic clk,
    input  logic rst_n,      // asynchronous, active low
    output logic rst_n_sync  // released synchronously to clk
);
    logic s1;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            s1         <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            s1         <= 1'b1;
            rst_n_sync <= s1;
        end
endmodule
