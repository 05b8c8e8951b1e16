// Control logic of the clock generator, on clk_ref and clk_div. This module only wires the blocks; every
// crossing between the two clocks is one of the synchronisers named here.
module pll_ctrl (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        late,
    input  logic        early,
    output logic        en,
    output logic        hold,
    output logic        shift,
    output logic [1:0]  icp,
    output logic [3:0]  band,
    output logic [3:0]  p,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail
);

    logic        rst_ref_n, rst_div_n;
    logic [11:0] count;
    logic        div_stopped, ref_lost, ref_lost_sync;
    logic        late_sync, early_sync;
    logic        spread, override_en, start, auto_relock;
    logic [3:0]  override_band;
    logic [12:0] depth_applied;
    logic        spread_request, spread_request_sync, spread_busy, spread_busy_sync, spread_quiet;
    logic        spread_en;
    logic [23:0] frac;
    logic        sequence_hold, search_start, search_abort, closed;
    logic        cal_done_ref, cal_fail_ref;
    logic        search_hold, search_shift, search_busy, search_done, search_fail;
    logic [11:0] last_count;
    logic        locked_ref;

    reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_ref_n));
    reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_n_sync(rst_div_n));

    // crossings
    edge_count divider_edges (
        .clk_div(clk_div), .rst_div_n(rst_div_n), .clk_ref(clk_ref), .rst_ref_n(rst_ref_n),
        .count(count), .div_stopped(div_stopped));
    ref_watch reference_watch (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div), .rst_div_n(rst_div_n), .ref_lost(ref_lost));
    sync_bit ref_lost_crossing (.clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost), .q(ref_lost_sync));
    sync_bit late_crossing (.clk(clk_ref), .rst_n(rst_ref_n), .d(late), .q(late_sync));
    sync_bit early_crossing (.clk(clk_ref), .rst_n(rst_ref_n), .d(early), .q(early_sync));
    sync_bit spread_request_crossing (.clk(clk_div), .rst_n(rst_div_n), .d(spread_request), .q(spread_request_sync));
    sync_bit spread_busy_crossing (.clk(clk_ref), .rst_n(rst_ref_n), .d(spread_busy), .q(spread_busy_sync));

    pll_regs registers (
        .clk_ref(clk_ref), .rst_n(rst_ref_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .spread(spread), .override_en(override_en), .override_band(override_band), .start(start),
        .auto_relock(auto_relock), .depth_applied(depth_applied),
        .locked(locked_ref && !ref_lost_sync), .cal_done(cal_done_ref && !ref_lost_sync),
        .cal_fail(cal_fail_ref || ref_lost_sync), .spread_busy(spread_busy_sync), .spread_quiet(spread_quiet),
        .band(band), .last_count(last_count));

    startup_seq sequencer (
        .clk_ref(clk_ref), .rst_n(rst_ref_n), .start(start), .auto_relock(auto_relock), .spread(spread),
        .search_busy(search_busy), .search_done(search_done), .search_fail(search_fail), .locked(locked_ref),
        .div_stopped(div_stopped), .ref_lost(ref_lost_sync), .spread_busy(spread_busy_sync),
        .en(en), .hold(sequence_hold), .search_start(search_start), .search_abort(search_abort),
        .closed(closed), .spread_request(spread_request), .spread_quiet(spread_quiet),
        .cal_done(cal_done_ref), .cal_fail(cal_fail_ref));

    band_search search (
        .clk_ref(clk_ref), .rst_n(rst_ref_n), .start(search_start), .abort(search_abort),
        .override_en(override_en), .override_band(override_band), .count(count),
        .band(band), .hold(search_hold), .shift(search_shift), .icp(icp),
        .busy(search_busy), .done(search_done), .fail(search_fail), .last_count(last_count));

    lock_detect lock (
        .clk_ref(clk_ref), .rst_n(rst_ref_n), .arm(closed && !search_hold && !sequence_hold),
        .late(late_sync), .early(early_sync), .count(count), .div_stopped(div_stopped), .ref_lost(ref_lost_sync),
        .locked(locked_ref));

    spread_tri triangle (
        .clk_div(clk_div), .rst_n(rst_div_n), .request(spread_request_sync), .depth(depth_applied),
        .spread_en(spread_en), .frac(frac), .busy(spread_busy));

    mash111 modulator (.clk_div(clk_div), .rst_n(rst_div_n), .spread_en(spread_en), .frac(frac), .p(p));

    // A reference that stops freezes every clk_ref flip-flop, so the watchdog on clk_div releases vctrl and flags
    // the outputs at once. The register block reads the synchronised copy.
    assign hold     = (sequence_hold || search_hold) && !ref_lost;
    assign shift    = search_shift && !ref_lost;
    assign locked   = locked_ref && !ref_lost;
    assign cal_done = cal_done_ref && !ref_lost;
    assign cal_fail = cal_fail_ref || ref_lost;

endmodule
