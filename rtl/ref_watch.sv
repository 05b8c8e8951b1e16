// Watchdog on clk_ref, run on clk_div.
// The reference toggles a flip-flop every fourth edge, slow enough for the slowest clk_div to see each change.
// ref_lost rises after 16 clk_div edges with no change and falls after two changes, so when the reference
// returns it stays high for at least eight reference edges and the clk_ref side sees it.
module ref_watch (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_div,
    input  logic rst_div_n,
    output logic ref_lost   // on clk_div
);

    localparam int STOP_CYCLES = 16;

    logic [1:0] divide;
    logic       beat, beat_sync, beat_last;
    logic [4:0] quiet;
    logic [1:0] seen;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            divide <= '0;
            beat   <= 1'b0;
        end else begin
            divide <= divide + 2'd1;
            if (divide == 2'd3) beat <= !beat;
        end
    end

    sync_bit beat_synchroniser (.clk(clk_div), .rst_n(rst_div_n), .d(beat), .q(beat_sync));

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            beat_last <= 1'b0;
            quiet     <= '0;
            seen      <= '0;
            ref_lost  <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (beat_sync != beat_last) begin
                quiet <= '0;
                if (ref_lost) begin
                    if (seen == 2'd1) begin
                        ref_lost <= 1'b0;
                        seen     <= '0;
                    end else begin
                        seen <= seen + 2'd1;
                    end
                end
            end else if (quiet == STOP_CYCLES - 1) begin
                ref_lost <= 1'b1;
                seen     <= '0;
            end else begin
                quiet <= quiet + 5'd1;
            end
        end
    end

endmodule
