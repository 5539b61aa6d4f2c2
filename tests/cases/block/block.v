// KNIP row-cell block: a 4-bit counter of kit flops, a tspc_dff sampling its MSB and a tspc_div2
// toggling on the same clock, joined by kit logic. The TSPC cells are instantiated directly; their
// Liberty (ADDITIONAL_*_LIBS) makes them known to synthesis, DONT_USE keeps them out of mapping.
module knip_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    output wire [3:0] count,
    output wire       sync_q,
    output wire       tog,
    output wire       tog_b,
    output wire       mix
);
    reg [3:0] cnt;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) cnt <= 4'd0;
        else if (en) cnt <= cnt + 4'd1;

    wire dq, dqb;
    tspc_dff  u_dff (.CLK(clk), .D(cnt[3]), .Q(dq), .QB(dqb));
    tspc_div2 u_div (.CLK(clk), .Q(tog), .QB(tog_b));

    assign count  = cnt;
    assign sync_q = dq;
    assign mix    = dqb ^ tog;
endmodule
