// Lock detector on clk_ref.
// Lock is declared after 256 reference cycles in a row with neither PFD flag. Four flagged cycles within the last 64
// clear it, and a 1,024-cycle count of clk_div edges more than one edge off, a stopped clk_div or a lost reference
// also restart the clean run. A flag is read three edges after its reference edge, so arming waits as long and the
// first cycle counted is the first after hold falls, while disarming clears lock on the edge that sees it.
module lock_detect (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        arm,          // loop closed
    input  logic        late,         // synchronised
    input  logic        early,        // synchronised
    input  logic [11:0] count,        // clk_div edges, sampled three edges earlier
    input  logic        div_stopped,
    input  logic        ref_lost,     // synchronised from clk_div
    output logic        locked
);

    localparam int CLEAN      = 256;
    localparam int HISTORY    = 64;
    localparam int MAX_FLAGS  = 4;
    localparam int WINDOW     = 1024;
    localparam int SLACK      = 1;

    logic [2:0]         armed_delay;
    logic               armed;
    logic               flagged;
    logic [8:0]         clean;
    logic [HISTORY-1:0] history;
    logic [6:0]         flags, flags_next;
    logic [9:0]         window_timer;
    logic [11:0]        opening, measured;
    logic               window_end, off_frequency, restart, reach;

    assign armed         = armed_delay[2];
    assign flagged       = late || early;
    assign flags_next    = flags + 7'(flagged) - 7'(history[HISTORY-1]);
    assign measured      = count - opening;
    assign window_end    = window_timer == 10'(WINDOW - 1);
    assign off_frequency = window_end && (measured > 12'(WINDOW + SLACK) || measured < 12'(WINDOW - SLACK));
    assign restart       = !arm || !armed || div_stopped || ref_lost || off_frequency;
    assign reach         = !flagged && clean == 9'(CLEAN - 1);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            armed_delay  <= '0;
            clean        <= '0;
            history      <= '0;
            flags        <= '0;
            window_timer <= '0;
            opening      <= '0;
            locked       <= 1'b0;
        end else begin
            armed_delay <= {armed_delay[1:0], arm};

            if (!armed) begin
                history <= '0;
                flags   <= '0;
            end else begin
                history <= {history[HISTORY-2:0], flagged};
                flags   <= flags_next;
            end

            if (!armed || window_end) begin
                window_timer <= '0;
                opening      <= count;
            end else begin
                window_timer <= window_timer + 10'd1;
            end

            if (restart || flags_next >= 7'(MAX_FLAGS)) locked <= 1'b0;

            if (restart || flagged) begin
                clean <= '0;
            end else if (reach) begin
                clean  <= 9'(CLEAN);
                locked <= 1'b1;
            end else if (clean != 9'(CLEAN)) begin
                clean <= clean + 9'd1;
            end
        end
    end

endmodule
