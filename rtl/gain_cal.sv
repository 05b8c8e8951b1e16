// Pump code from the gain count: the code whose (3 + code) * delta is closest to 56, the lower code on a tie.
// delta is the count at 0.7 vdd less the count at vdd/2, about 14 at 170 MHz/V. Codes c and c + 1 miss 56 by the
// same amount at delta = 2 * 56 / (7 + 2c), so the code falls by one at each of three thresholds of delta, and a
// delta of zero or less, which no oscillator gives, takes code 0 as the rule does.
module gain_cal (
    input  logic signed [12:0] delta,
    output logic        [1:0]  code
);

    localparam int TARGET = 56;
    localparam int CODE_0 = (2 * TARGET + 6) / 7;    // 16, the tie there goes to code 0
    localparam int CODE_1 = (2 * TARGET + 8) / 9;    // 13
    localparam int CODE_2 = (2 * TARGET + 10) / 11;  // 11

    always_comb begin
        if (delta >= 13'(CODE_0) || delta <= 0) code = 2'd0;
        else if (delta >= 13'(CODE_1))          code = 2'd1;
        else if (delta >= 13'(CODE_2))          code = 2'd2;
        else                                     code = 2'd3;
    end

endmodule
