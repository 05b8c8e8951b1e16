// Band search and gain count on clk_ref, with vctrl held.
// The four band bits are decided MSB first, and since a set bit lowers the frequency, a trial bit is kept while its
// count of clk_div edges over 1,024 reference cycles is at least the target less half a step (1,019). The last kept
// trial, or band 1 when none is kept, is counted again at 0.7 vdd, the difference sets the pump code, and band 0 is
// set as hold falls. The search fails when the slowest band still counts above the target plus half a step.
module band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,           // pulse, also restarts a search under way
    input  logic        abort,           // ends a search at once with vctrl released, before a start
    input  logic        override_en,     // count this band instead of searching
    input  logic [3:0]  override_band,
    input  logic [11:0] count,           // clk_div edges, sampled three edges earlier
    output logic [3:0]  band,
    output logic        hold,
    output logic        shift,
    output logic [1:0]  icp,
    output logic        busy,
    output logic        done,            // pulse
    output logic        fail,            // pulse
    output logic [11:0] last_count
);

    localparam int SETTLE       = 32;    // after a band change, twice the longest envelope settling
    localparam int SHIFT_SETTLE = 256;   // held level through C1, and a return to the kept band
    localparam int WINDOW       = 1024;
    localparam int LATENCY      = 3;     // count sampled three edges before it is read
    localparam int TARGET       = 1024;  // ratio of 24 with spread off
    localparam int HALF_STEP    = 5;
    localparam int THRESHOLD    = TARGET - HALF_STEP;

    // Timer values at which the window's first and last samples are read. The timer is 1 on the edge after
    // the band or the held level changes.
    localparam int OPEN_BAND  = SETTLE + LATENCY;
    localparam int CLOSE_BAND = OPEN_BAND + WINDOW;
    localparam int OPEN_GAIN  = SHIFT_SETTLE + LATENCY;
    localparam int CLOSE_GAIN = OPEN_GAIN + WINDOW;

    typedef enum logic [2:0] {IDLE, TRIAL, SINGLE, GAIN, CODE} state_t;

    state_t      state;
    logic [10:0] timer;
    logic [1:0]  bit_index;
    logic [3:0]  kept_band;
    logic        any_kept;
    logic        forced;
    logic [11:0] kept_count, count_mid, count_shift, opening;
    logic [11:0] measured;
    logic        keep;
    logic [3:0]  next_band;
    logic [11:0] next_count;
    logic        next_any;
    logic [1:0]  code;

    assign measured   = count - opening;
    assign keep       = measured >= 12'(THRESHOLD);
    assign next_band  = keep ? band : kept_band;
    assign next_count = keep ? measured : kept_count;
    assign next_any   = any_kept || keep;
    assign busy       = state != IDLE;

    gain_cal gain (.delta(13'(signed'({1'b0, count_shift}) - signed'({1'b0, count_mid}))), .code(code));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            bit_index   <= '0;
            band        <= '0;
            kept_band   <= '0;
            any_kept    <= 1'b0;
            forced      <= 1'b0;
            kept_count  <= '0;
            count_mid   <= '0;
            count_shift <= '0;
            opening     <= '0;
            hold        <= 1'b0;
            shift       <= 1'b0;
            icp         <= 2'd1;
            done        <= 1'b0;
            fail        <= 1'b0;
            last_count  <= '0;
        end else begin
            done  <= 1'b0;
            fail  <= 1'b0;
            timer <= timer + 11'd1;

            if (abort) begin
                hold  <= 1'b0;
                shift <= 1'b0;
                state <= IDLE;
            end else if (start) begin
                hold      <= 1'b1;
                shift     <= 1'b0;
                kept_band <= '0;
                any_kept  <= 1'b0;
                timer     <= 11'd1;
                forced    <= override_en;
                if (override_en) begin
                    band  <= override_band;
                    state <= SINGLE;
                end else begin
                    band      <= 4'b1000;
                    bit_index <= 2'd3;
                    state     <= TRIAL;
                end
            end else begin
                if ((state == TRIAL || state == SINGLE) && timer == 11'(OPEN_BAND)) opening <= count;
                if (state == GAIN && timer == 11'(OPEN_GAIN)) opening <= count;

                case (state)
                    TRIAL: if (timer == 11'(CLOSE_BAND)) begin
                        last_count <= measured;
                        kept_band  <= next_band;
                        kept_count <= next_count;
                        any_kept   <= next_any;
                        timer      <= 11'd1;
                        if (bit_index != 2'd0) begin
                            band      <= next_band | (4'b0001 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                        end else if (!next_any) begin
                            // none kept: band 1's gain stands for band 0's, which is set as hold falls
                            count_mid <= measured;
                            shift     <= 1'b1;
                            state     <= GAIN;
                        end else if (next_band == 4'd15 && next_count > 12'(TARGET + HALF_STEP)) begin
                            hold  <= 1'b0;
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            band      <= next_band;
                            count_mid <= next_count;
                            shift     <= 1'b1;
                            state     <= GAIN;
                        end
                    end
                    SINGLE: if (timer == 11'(CLOSE_BAND)) begin
                        last_count <= measured;
                        count_mid  <= measured;
                        timer      <= 11'd1;
                        shift      <= 1'b1;
                        state      <= GAIN;
                    end
                    GAIN: if (timer == 11'(CLOSE_GAIN)) begin
                        last_count  <= measured;
                        count_shift <= measured;
                        state       <= CODE;
                    end
                    // a cycle for the pump code, so that the loop closes with it
                    CODE: begin
                        if (!forced && !any_kept) band <= 4'd0;
                        icp   <= code;
                        hold  <= 1'b0;
                        shift <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
