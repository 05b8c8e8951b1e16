// Running count of clk_div edges as seen on clk_ref, and a watchdog on clk_div.
// A Gray counter on clk_div crosses through two flip-flops, so a sample is either the old or the new count.
// The count read on a clk_ref edge is the one sampled three edges earlier, after two synchroniser stages and a
// register for the Gray decode, and every window of the logic takes the difference of two such reads, so both ends
// carry the same latency.
module edge_count (
    input  logic        clk_div,
    input  logic        rst_div_n,
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    output logic [11:0] count,        // on clk_ref, sampled three edges earlier
    output logic        div_stopped   // on clk_ref, no clk_div edge for 16 reference cycles
);

    localparam int STOP_CYCLES = 16;

    logic [11:0] binary, gray;
    logic [11:0] gray_meta, gray_sync, gray_last;
    logic [4:0]  quiet;

    function automatic logic [11:0] binary_of(input logic [11:0] code);
        binary_of[11] = code[11];
        for (int i = 10; i >= 0; i--) binary_of[i] = binary_of[i + 1] ^ code[i];
    endfunction

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 12'd1;
            gray   <= (binary + 12'd1) ^ ((binary + 12'd1) >> 1);
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta   <= '0;
            gray_sync   <= '0;
            gray_last   <= '0;
            count       <= '0;
            quiet       <= '0;
            div_stopped <= 1'b0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
            count     <= binary_of(gray_sync);
            if (gray_sync != gray_last) begin
                quiet       <= '0;
                div_stopped <= 1'b0;
            end else if (quiet == STOP_CYCLES - 1) begin
                div_stopped <= 1'b1;
            end else begin
                quiet <= quiet + 5'd1;
            end
        end
    end

endmodule
