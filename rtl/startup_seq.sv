// Start-up sequencer on clk_ref.
// After reset it enables the bias and the oscillator with vctrl held, waits 1 us for the amplitude limit, runs the
// band search and gain count, and then waits up to 2,048 reference cycles for lock. A failed search, a lock that
// never comes, a stopped clk_div, or a reference lost during calibration end in FAILED with cal_fail set and vctrl
// released, until the next start. It also registers the spread request, and a search starts only once spread has been
// quiet on both clocks for longer than a request's round trip, so the triangle never runs while vctrl is held.
module startup_seq (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic start,          // pulse from the register block
    input  logic auto_relock,
    input  logic spread,         // CTRL bit
    input  logic search_busy,
    input  logic search_done,
    input  logic search_fail,
    input  logic locked,
    input  logic div_stopped,
    input  logic ref_lost,       // synchronised from clk_div
    input  logic spread_busy,    // synchronised from clk_div
    output logic en,
    output logic hold,           // from en until the search holds
    output logic search_start,   // pulse
    output logic search_abort,   // level, a stopped clock ends any search at once
    output logic closed,         // the lock detector may arm while hold is low
    output logic spread_request, // to clk_div
    output logic spread_quiet,   // no request and the triangle stopped, on both clocks
    output logic cal_done,
    output logic cal_fail
);

    localparam int AMPLITUDE_CYCLES = 125;   // 1 us
    localparam int LOCK_CYCLES      = 2048;
    localparam int QUIET_CYCLES     = 16;    // a request's round trip is 6 at most, at 85 MHz (band 15 at ss over 31)

    typedef enum logic [2:0] {OFF, AMPLITUDE, CALIBRATE, LOCKING, RUN, RELOCK, FAILED} state_t;

    state_t      state;
    logic [11:0] timer;
    logic        clock_fault;
    logic [4:0]  quiet;

    assign clock_fault  = div_stopped || ref_lost;
    assign search_abort = clock_fault;
    assign closed       = state == CALIBRATE || state == LOCKING || state == RUN;
    assign spread_quiet = quiet == 5'(QUIET_CYCLES) && !spread_request && !spread_busy;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            spread_request <= 1'b0;
            quiet          <= '0;
        end else begin
            spread_request <= spread && state == RUN;
            if (spread_request || spread_busy) quiet <= '0;
            else if (quiet != 5'(QUIET_CYCLES)) quiet <= quiet + 5'd1;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            en           <= 1'b0;
            hold         <= 1'b0;
            search_start <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            timer        <= timer + 12'd1;

            case (state)
                OFF: begin
                    en    <= 1'b1;
                    hold  <= 1'b1;
                    timer <= '0;
                    state <= AMPLITUDE;
                end
                // the search sees the start one edge later and sets its first band on the 125th edge after en
                AMPLITUDE: if (timer == 12'(AMPLITUDE_CYCLES - 2)) begin
                    search_start <= 1'b1;
                    state        <= CALIBRATE;
                end
                CALIBRATE: begin
                    // dropped a cycle after the search's own hold rises, so their OR cannot glitch
                    if (search_busy) hold <= 1'b0;
                    if (clock_fault) begin
                        hold     <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAILED;
                    end else if (search_fail) begin
                        cal_fail <= 1'b1;
                        state    <= FAILED;
                    end else if (search_done) begin
                        cal_done <= 1'b1;
                        timer    <= 12'd1;
                        state    <= LOCKING;
                    end
                end
                LOCKING: begin
                    if (clock_fault || timer == 12'(LOCK_CYCLES)) begin
                        cal_done <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAILED;
                    end else if (locked) begin
                        state <= RUN;
                    end
                end
                RUN: begin
                    if (div_stopped) begin
                        cal_done <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAILED;
                    end else if (!locked && auto_relock) begin
                        state <= RELOCK;
                    end
                end
                RELOCK: begin
                    if (div_stopped) begin
                        hold     <= 1'b0;
                        cal_fail <= 1'b1;
                        state    <= FAILED;
                    end else if (spread_quiet && !ref_lost) begin
                        search_start <= 1'b1;
                        cal_done     <= 1'b0;
                        state        <= CALIBRATE;
                    end
                end
                FAILED: ;
                default: state <= FAILED;
            endcase

            // a start from the register block takes effect in any state after the amplitude wait
            if (start && state != OFF && state != AMPLITUDE) begin
                cal_done     <= 1'b0;
                cal_fail     <= 1'b0;
                state        <= RELOCK;
            end
        end
    end

endmodule
