// MASH 1-1-1 modulator for the feedback divider, whose ratio is 16 + p.
// With spread on the ratio is 23 + y, where y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3 is the third-order
// noise-shaped sequence of frac / 2^24, so p = 7 + y stays within 4 to 11 and the mean ratio is 23 + frac / 2^24.
// Each stage adds the previous stage's registered accumulator, which leaves one 24-bit add between flip-flops,
// and the carries of stages 1 and 2 are delayed by two cycles and one cycle to line up with stage 3.
// With spread off p is 8 and every register is held at zero, since a MASH with non-zero state keeps dithering.
module mash111 (
    input  logic        clk_div,
    input  logic        rst_n,      // asynchronous, its release is synchronised to clk_div outside this module
    input  logic        spread_en,  // synchronous to clk_div
    input  logic [23:0] frac,       // synchronous to clk_div
    output logic [3:0]  p
);

    logic [23:0] acc1, acc2, acc3;
    logic [24:0] sum1, sum2, sum3;
    logic [2:0]  carry1, carry2, carry3;  // newest in bit 0
    logic [2:0]  filled;
    logic [3:0]  y;

    assign sum1 = acc1 + frac;
    assign sum2 = acc2 + acc1;
    assign sum3 = acc3 + acc2;

    // two's complement, -3 to +4
    assign y = carry1[2] + carry2[1] - carry2[2] + carry3[0] - {carry3[1], 1'b0} + carry3[2];

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc1   <= '0;
            acc2   <= '0;
            acc3   <= '0;
            carry1 <= '0;
            carry2 <= '0;
            carry3 <= '0;
            filled <= '0;
            p      <= 4'd8;
        end else if (!spread_en) begin
            acc1   <= '0;
            acc2   <= '0;
            acc3   <= '0;
            carry1 <= '0;
            carry2 <= '0;
            carry3 <= '0;
            filled <= '0;
            p      <= 4'd8;
        end else begin
            acc1   <= sum1[23:0];
            acc2   <= sum2[23:0];
            acc3   <= sum3[23:0];
            carry1 <= {carry1[1:0], sum1[24]};
            carry2 <= {carry2[1:0], sum2[24]};
            carry3 <= {carry3[1:0], sum3[24]};
            filled <= {filled[1:0], 1'b1};
            // Until the first carry of stage 1 reaches y, p stays at 8 as if frac had been 1.0.
            // Spread then starts at the top of the triangle with no phase step in the loop.
            p      <= filled[2] ? 4'd7 + y : 4'd8;
        end
    end

endmodule
