// APB3 register block on clk_ref, with no wait states. Read data and the error response are registered in the
// setup phase, so both are stable through the access phase. A write to STATUS or COUNT, or any access to an
// address beyond COUNT, ends with pslverr and changes nothing.
module pll_regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        spread,
    output logic        override_en,
    output logic [3:0]  override_band,
    output logic        start,          // pulse
    output logic        auto_relock,
    output logic [12:0] depth_applied,
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        spread_busy,    // synchronised from clk_div
    input  logic        spread_quiet,   // no request and the triangle stopped, on both clocks
    input  logic [3:0]  band,
    input  logic [11:0] last_count
);

    localparam logic [3:0] CTRL = 4'd0, DEPTH = 4'd1, STATUS = 4'd2, COUNT = 4'd3;
    localparam logic [12:0] DEPTH_RESET = 13'd7864;  // 0.12 of the ratio, 0.5 % of 24

    logic        setup, write_access;
    logic [12:0] depth;

    assign pready       = 1'b1;
    assign setup        = psel && !penable;
    assign write_access = psel && penable && pwrite;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            spread        <= 1'b0;
            override_en   <= 1'b0;
            override_band <= '0;
            start         <= 1'b0;
            auto_relock   <= 1'b0;
            depth         <= DEPTH_RESET;
            depth_applied <= DEPTH_RESET;
            prdata        <= '0;
            pslverr       <= 1'b0;
        end else begin
            start <= 1'b0;

            // The word moves at the latest on the edge that raises a request, so it is still while clk_div reads it
            // at switch-on.
            if (spread_quiet) depth_applied <= depth;

            if (setup) begin
                pslverr <= paddr > COUNT || (pwrite && (paddr == STATUS || paddr == COUNT));
                prdata  <= '0;
                if (!pwrite) begin
                    case (paddr)
                        CTRL:    prdata <= {6'd0, auto_relock, 1'b0, override_band, 2'd0, override_en, spread};
                        DEPTH:   prdata <= {3'd0, depth};
                        STATUS:  prdata <= {8'd0, band, spread_busy, cal_fail, cal_done, locked};
                        COUNT:   prdata <= {4'd0, last_count};
                        default: prdata <= '0;
                    endcase
                end
            end

            if (write_access) begin
                if (paddr == CTRL) begin
                    spread        <= pwdata[0];
                    override_en   <= pwdata[1];
                    override_band <= pwdata[7:4];
                    start         <= pwdata[8];
                    auto_relock   <= pwdata[9];
                end
                if (paddr == DEPTH) depth <= pwdata[12:0];
            end
        end
    end

endmodule
