// Triangle profile of the down-spread, on clk_div.
// One period is 4,000 divider cycles (31.25 kHz in lock), in which the fraction falls from the top (ratio 24) by
// depth * 2^8 / 2,000 a cycle for 2,000 cycles and rises again. We step the quotient and remainder of
// depth * 2^8 * distance / 2,000 by those of depth * 2^8 / 2,000, which a serial division works out in 21 cycles at
// switch-on, so no cycle needs a multiplier. Spread starts and stops only at the top, where the loop sees no step.
module spread_tri (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        request,     // synchronised
    input  logic [12:0] depth,       // stable while request is low and busy is low, read at switch-on
    output logic        spread_en,
    output logic [23:0] frac,
    output logic        busy         // registered, a request seen or the triangle running
);

    localparam int HALF   = 2000;
    localparam int PERIOD = 2 * HALF;
    localparam int BITS   = 21;

    typedef enum logic [1:0] {IDLE, LOAD, RUN} state_t;

    state_t      state;
    logic [20:0] dividend;
    logic [4:0]  remaining;
    logic [11:0] partial, partial_shifted, partial_next;
    logic        subtract;
    logic [20:0] step_quotient;
    logic [10:0] step_remainder;
    logic [11:0] position, position_next;
    logic        rising;         // the step out of this position raises the quotient
    logic        rising_next;

    // remainder, one position ahead
    logic [10:0] ahead;          // remainder at the next position
    logic        adjust;         // carry, or borrow, of the step into the next position
    logic [11:0] up_sum, down_sum;
    logic        carry, borrow;

    // To keep one short adder in each cycle at 6.3 ns, the quotient's upper ten bits take the carry of its lower
    // eleven a cycle later, so frac and spread_en leave a cycle after the position they belong to.
    logic [10:0] low;
    logic [11:0] low_sum;
    logic [9:0]  high, high_operand, high_next;
    logic        low_carry;

    assign partial_shifted = {partial[10:0], dividend[20]};
    assign subtract        = partial_shifted >= 12'(HALF);
    assign partial_next    = subtract ? partial_shifted - 12'(HALF) : partial_shifted;
    assign position_next   = position == 12'(PERIOD - 1) ? 12'd0 : position + 12'd1;
    assign rising_next     = position_next < 12'(HALF);
    assign up_sum          = {1'b0, ahead} + {1'b0, step_remainder};
    assign down_sum        = {1'b0, ahead} - {1'b0, step_remainder};
    assign carry           = up_sum >= 12'(HALF);
    assign borrow          = down_sum[11];
    // q - d - b is q + ~d + !b in two's complement
    assign low_sum         = {1'b0, low} + {1'b0, rising ? step_quotient[10:0] : ~step_quotient[10:0]}
                             + 12'(rising ? adjust : !adjust);
    assign high_next       = high + high_operand + 10'(low_carry);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            dividend       <= '0;
            remaining      <= '0;
            partial        <= '0;
            step_quotient  <= '0;
            step_remainder <= '0;
            position       <= '0;
            rising         <= 1'b1;
            ahead          <= '0;
            adjust         <= 1'b0;
            low            <= '0;
            low_carry      <= 1'b0;
            high           <= '0;
            high_operand   <= '0;
            spread_en      <= 1'b0;
            frac           <= '1;
            busy           <= 1'b0;
        end else begin
            spread_en <= state == RUN;
            frac      <= '1;
            busy      <= request || state != IDLE || spread_en;

            case (state)
                IDLE: if (request && !spread_en) begin
                    dividend      <= {depth, 8'd0};
                    partial       <= '0;
                    step_quotient <= '0;
                    remaining     <= 5'(BITS);
                    state         <= LOAD;
                end
                LOAD: begin
                    dividend      <= dividend << 1;
                    partial       <= partial_next;
                    step_quotient <= {step_quotient[19:0], subtract};
                    remaining     <= remaining - 5'd1;
                    if (remaining == 5'd1) begin
                        step_remainder <= 11'(partial_next);
                        ahead          <= 11'(partial_next);
                        adjust         <= 1'b0;
                        position       <= '0;
                        rising         <= 1'b1;
                        low            <= '0;
                        low_carry      <= 1'b0;
                        high           <= '0;
                        high_operand   <= '0;
                        state          <= RUN;
                    end
                end
                RUN: begin
                    frac         <= ~{3'd0, high_next, low};
                    low          <= low_sum[10:0];
                    low_carry    <= low_sum[11];
                    high         <= high_next;
                    high_operand <= rising ? step_quotient[20:11] : ~step_quotient[20:11];
                    position     <= position_next;
                    rising       <= rising_next;
                    if (rising_next) begin
                        ahead  <= 11'(carry ? up_sum - 12'(HALF) : up_sum);
                        adjust <= carry;
                    end else begin
                        ahead  <= 11'(borrow ? down_sum + 12'(HALF) : down_sum);
                        adjust <= borrow;
                    end
                    if (position_next == 12'd0 && !request) state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
