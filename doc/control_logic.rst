Control logic
=============

``pll_ctrl`` runs on two clocks, the 125 MHz reference ``clk_ref`` and the divider's output ``clk_div``. At reset it
enables the oscillator with vctrl held, waits for the amplitude limit, searches the band and measures the gain with
vctrl held, releases the loop and declares lock on phase. The modulator and the triangle run on ``clk_div``. Everything
else runs on ``clk_ref``. ``pll_ctrl.sv`` only wires the modules below, one to a file in ``rtl/``.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``startup_seq``
     - clk_ref
     - enable, amplitude wait, calibration, wait for lock, relock, the failed state, and the spread request and its
       quiet count
   * - ``band_search``
     - clk_ref
     - four band decisions MSB first, or one count of the override band, then the gain count
   * - ``gain_cal``
     - none
     - pump code from the difference of the two counts
   * - ``lock_detect``
     - clk_ref
     - lock on 256 clean cycles of the PFD's flags, loss on flags, frequency and watchdogs
   * - ``pll_regs``
     - clk_ref
     - APB3 registers (see the README)
   * - ``spread_tri``
     - clk_div
     - triangle profile of the down-spread
   * - ``mash111``
     - clk_div
     - MASH 1-1-1, p from flip-flops
   * - ``edge_count``
     - both
     - Gray count of clk_div edges read on clk_ref, and the clk_div watchdog
   * - ``ref_watch``
     - both
     - the clk_ref watchdog, run on clk_div
   * - ``sync_bit``, ``reset_sync``
     - either
     - two-flop synchroniser, reset released on the second edge

Signals to the analog part
--------------------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Rule
   * - ``en``
     - to bias, pump and oscillator
     - Rises on the first reference edge after reset and stays high. The amplitude limit needs about 1 µs after it.
   * - ``hold``
     - to ``pfd`` and ``lf``
     - High from ``en`` until the gain count ends. It parks vctrl at vdd/2 and also holds both PFD flip-flops in
       reset, so the pump is off and cannot drag the held voltage. It is low by the edge that raises ``cal_fail``.
   * - ``shift``
     - to ``lf``
     - High only while ``hold`` is high, for the gain count. It moves the held vctrl from vdd/2 to 0.7 vdd.
   * - ``icp[1:0]``
     - to ``cp``
     - Pump code from the gain calibration, 1 from reset. Icp is 45 µA times (3 + code).
   * - ``band[3:0]``
     - to the oscillator
     - Bit 1 closes its switch, adds capacitance and lowers the frequency. When no trial is kept, band 0 is set on
       the edge that ``hold`` falls.
   * - ``p[3:0]``
     - to ``mmd``
     - Straight from flip-flops clocked by ``clk_div``. With spread off, p = 8.
   * - ``clk_div``
     - from ``mmd``
     - One rising edge per division cycle, 6.3 ns at the shortest.
   * - ``late``, ``early``
     - from ``pfd``
     - ``late`` is up sampled a delay after the reference edge, ``early`` is dn sampled the same delay after the
       feedback edge. The delay exceeds the largest lag of the modulator plus the reset pulse at every corner.

Crossings
---------

Every signal that passes between the clocks goes through one of these. The flow declares them in the same terms.

.. list-table::
   :header-rows: 1

   * - Instance
     - From, to
     - Source flip-flop
     - Scheme
   * - ``ref_reset``, ``div_reset``
     - rst_n to each clock
     - none, the ``rst_n`` input
     - asynchronous assertion, release on the second edge
   * - ``divider_edges``
     - clk_div to clk_ref
     - ``divider_edges.gray``
     - 12-bit Gray counter of clk_div edges through two flip-flops (``gray_meta``, ``gray_sync``) and a decoding
       register, read as a difference of two samples
   * - ``reference_watch``
     - clk_ref to clk_div
     - ``reference_watch.beat``
     - a flip-flop toggled every fourth reference edge, through two flip-flops, watched for changes
   * - ``ref_lost_crossing``
     - clk_div to clk_ref
     - ``reference_watch.ref_lost``
     - two flip-flops, read by the sequencer, the lock detector and STATUS
   * - ``late_crossing``, ``early_crossing``
     - PFD to clk_ref
     - the PFD's flag flip-flops, through the ``late`` and ``early`` inputs
     - two flip-flops each, since ``early`` is launched by the feedback edge
   * - ``spread_request_crossing``
     - clk_ref to clk_div
     - ``sequencer.spread_request``, CTRL bit 0 in lock
     - two flip-flops
   * - ``spread_busy_crossing``
     - clk_div to clk_ref
     - ``triangle.busy``, a request seen or the triangle running
     - two flip-flops
   * - ``depth_applied``
     - clk_ref to clk_div
     - ``registers.depth_applied``
     - 13-bit word that moves only while spread is quiet, read by clk_div as spread switches on
   * - ``hold``, ``shift``, ``locked``, ``cal_done``, ``cal_fail``
     - clk_div to the outputs
     - ``reference_watch.ref_lost``
     - gated by the clk_div flip-flop, because a stopped reference freezes every clk_ref flip-flop

``tests/test_rtl_crossings.py`` reads the netlist that Yosys makes of ``pll_ctrl`` (``read_slang``, ``proc``,
``flatten`` and ``opt_clean``, which keeps the flip-flops and their names). It fails when the first flip-flop of a
synchroniser, every ``sync_bit`` and ``gray_meta``, takes its D input from anything but a flip-flop of the sending
clock, where only ``late`` and ``early`` may come from inputs. It also fails when any other flip-flop reads a
flip-flop of the other clock, apart from ``depth_applied`` into the triangle, or an input other than the APB port on
clk_ref. It fails too when the netlist can't be read or lacks the first stage of a synchroniser in the sources.

The sequencer registers the spread request and counts the reference cycles since it last saw the request or the
synchronised busy flag high. Spread is quiet once both have been low for 16 cycles. A request's round trip, through
its synchroniser into the triangle's busy flip-flop and back through the other synchroniser, takes two clk_div edges
and three reference edges, at most six reference cycles at the slowest clk_div the divider can give, 85 MHz (band 15
at ss, 2.65 GHz, over the longest ratio of 31). A request that has crossed has therefore raised the busy flag before
spread counts as quiet, and the flag stays high until the triangle has stopped at its top. A search starts only while
spread is quiet and ``ref_lost`` has cleared, so the triangle never runs while vctrl is held.

``depth_applied`` follows DEPTH while spread is quiet. It moves at the latest on the edge that raises a request, and
clk_div reads it two of its own edges after the request's synchroniser has caught it, so the word is still while it
is read. A DEPTH written while spread is on takes effect at the next switch-on, the one after a recalibration too.

Cold start
----------

Counted in reference edges from the one that raises ``en``:

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Rule
   * - Amplitude wait
     - 125
     - 1 µs with vctrl held at vdd/2, then band 8 is set
   * - Each of four trials
     - 32 + 1,024 + 3
     - wait after the band change, count, and the three edges that the count takes to reach the logic
   * - Band 0, when no trial was kept
     - 0
     - no count of its own, set on the edge that ``hold`` and ``shift`` fall
   * - Gain count
     - 256 + 1,024 + 3 + 1
     - ``shift`` high, then an edge for the pump code, then ``hold`` and ``shift`` fall together and the loop closes
   * - Lock
     - 256 clean cycles + 3
     - the flags reach the lock detector three edges after their reference edge

The search and calibration take 5,520 cycles, 44.2 µs, and ``hold`` falls 5,645 cycles (45.2 µs) after ``en`` on
every path of the search, whether a trial is kept or not. That leaves 4.8 µs of the 50 µs lock time for the closed
loop and the 256 clean cycles. A band 0 too slow for the target shows in the lock wait.

The model's lock time (``model/startup.py``) follows this timeline edge for edge on the same counts, and the loop
closes from 0.7 vdd with its first edges together. The cocotb bench finds the RTL's lock at the model's cycle at each
corner.

Band search
-----------

The search decides the four bits MSB first with ``hold`` high and spread off, so the divider counts by 24. The target
is the ratio of 24 itself, 1,024 counts of the 1,024-cycle window. With spread on the lock point then runs down to
0.5 % below it, and spread can be switched without searching again. A target at the spread's centre, 1021.44 counts,
picks a band one step slower where the bands fall near the threshold, and calibrated at -40 C that band's lock point
at 125 C lies 26 mV above the pump's window (``drift`` bench, whole run of c09d0f2).

Because a set bit lowers the frequency, a bit is kept while the count is still at or above the threshold, and the
search ends on the slowest band whose count is at or above it. The threshold is therefore the target less half a
nominal step (5 counts), so the logic keeps a trial bit when its count is 1,019 or more. This leaves the chosen band
within half a step and one count of the target. Adding the half step instead would leave it 0.5 to 1.5 steps high.

Each count starts 32 reference cycles (256 ns) after the band changes. The bank's switch gates take about 50 ns to turn
over, and the envelope settles within 3 % up to 96 ns after the change at ff (``bank`` bench, whole run of 0050851).
The frequency follows the amplitude, so the wait is more than twice the longest settling. The logic waits after each
trial bit is set, and a trial that is not kept is cleared on the same edge that sets the next one.

The count is the difference of two reads of ``divider_edges``, each of which shows the clk_div count sampled three
reference edges earlier. ``band_search`` reads the first 35 edges after the band change and the second 1,024 edges
later, so the window seen by the oscillator opens 32 cycles after the change, as above.

With the band override set in CTRL, the search is skipped. The override band is counted once at vdd/2 after its
32-cycle wait, and the gain count follows.

Gain calibration
----------------

The bandwidth moves with the product of Icp and the oscillator's gain, and the gain at lock differs by half between
corners. The logic therefore measures the gain in the chosen band and sets the pump code from it.

After the search, the count of the final band at vdd/2 is already known, because the final band is the last trial
that was kept. The logic raises ``shift``, waits 256 reference cycles while the held level moves through C1 (a time
constant near 0.5 µs), and makes one more count of 1,024 reference cycles with vctrl held at 0.7 vdd. Then ``hold``
and ``shift`` fall together, and the loop closes from 0.7 vdd. The difference of the two counts is the gain over
0.2 vdd in counts (about 14 at 170 MHz/V and 1.2 V). The pump code is the one that makes (3 + code) times the
difference closest to 56, and a tie goes to the lower code. When the last trial was not kept, the band returns to the
last kept trial as ``shift`` rises, and the wait of 256 cycles covers that band change too.

When no trial was kept, band 0 gets no count of its own. Band 1, the last trial, stays for the gain count, since its
count at vdd/2 is already known, and band 0 is set on the edge that ``hold`` and ``shift`` fall, so the loop closes in
band 0 from 0.7 vdd. The model's bands share one slope, so there band 1's gain is band 0's. On silicon the gain at a
fixed varactor goes as the cube of the frequency, so band 0's is about 3 % higher for a step of 1.06 % (the model's
tt bands), well within the 20 to 33 % between pump codes. A band 0 too slow for the target never locks, and the lock
wait ends in ``cal_fail`` with vctrl released. Counting band 0 as well took 1,059 cycles more, and ``hold`` then fell
6,704 cycles (53.6 µs) after ``en``, over the lock time.

Icp follows vdd/R through the pump's V/R reference and the held step is a fixed fraction of vdd, so the product of
Icp and the measured gain does not depend on the supply. The loop model performs the same steps on the counts that
its corner's tuning curve gives (``model/calibration.py``).

Lock detection
--------------

``locked`` is set after 256 reference cycles in which neither ``late`` nor ``early`` was seen, and is cleared by four
flagged cycles within the last 64, by a 1,024-cycle count of clk_div edges more than one edge from 1,024, or by either
watchdog. Using both flags makes a feedback edge that leads as visible as one that lags. The four flags clear only
``locked``, and the clean run restarts at the last flag, as in the model. Disarming clears ``locked`` on the edge that
sees it, so a start in lock drops ``locked`` the edge after the sequencer leaves RUN, before the search raises
``hold``, while arming waits the three edges of the flags. A frequency error below 0.14 % can pass the
phase test, since the phase then takes more than 256 cycles to cross the 2.8 ns between the flags' thresholds. An
error of 0.2 % or more also fails the count.

``edge_count`` raises ``div_stopped`` after 16 reference cycles without a clk_div edge. ``ref_watch`` raises
``ref_lost`` after 16 clk_div edges without a change of the reference's toggle, and clears it after two changes, so
the clk_ref side sees it for at least eight reference edges when the reference returns.

Failures
--------

Nothing in the logic waits without a bound. Each failure below ends in the state named, with ``cal_fail`` high.
Every failure has released vctrl by the edge that raises ``cal_fail``, and a stopped clock ends a search at once.

.. list-table::
   :header-rows: 1

   * - Failure
     - Seen
     - State
   * - No trial kept and band 0 too slow for the target
     - ``cal_fail`` 7,694 cycles after ``en``, at the lock wait
     - FAILED, loop closed on band 0, vctrl released
   * - Band 15 counts above 1,029
     - ``cal_fail`` 4,362 cycles after ``en``
     - FAILED, band 15, vctrl released
   * - No lock 2,048 cycles after ``hold`` falls
     - lock wait, ``cal_fail`` 2,049 cycles after ``hold`` falls
     - FAILED, loop closed on its band
   * - clk_div stops, or never starts
     - 16 reference cycles later, or at the first calibration edge, 125 cycles after ``en``
     - FAILED from calibration, lock wait or lock, vctrl released
   * - clk_ref stops
     - 16 clk_div edges later
     - ``hold`` and ``locked`` low and ``cal_fail`` high at once, through ``ref_lost``
   * - clk_ref returns
     - 2 edges later
     - FAILED if calibration was running, otherwise a loss of lock

FAILED holds until a start is written to CTRL. After a loss of lock in RUN, the sequencer calibrates again when auto
relock is set, once spread is quiet and ``ref_lost`` has cleared. Without auto relock the lock detector keeps
watching, and ``locked`` returns when the loop does.

Spread
------

``spread_tri`` runs one triangle in 4,000 divider cycles, which in lock are reference cycles, so the profile repeats at
31.25 kHz. The fraction falls from 2^24 - 1 (ratio 24) by DEPTH × 2^8 / 2,000 each cycle for 2,000 cycles and rises
again. It keeps the quotient and remainder of DEPTH × 2^8 × distance / 2,000 and steps them by those of
DEPTH × 2^8 / 2,000, which a serial division works out in 21 cycles at switch-on. Its sequence equals
``model/divider.py`` bit for bit. The spread request is a flip-flop of the sequencer, CTRL bit 0 while it is in lock,
and the triangle's busy flag is a clk_div flip-flop, high from the edge that sees the request until ``spread_en`` has
fallen at the top. Spread starts and stops only at the top, where the ratio is 24, so the loop sees no step, and a
new calibration waits until spread is quiet.

Timing of p
-----------

The last 2/3 cell samples p3 once in every eight oscillator cycles. The flow constrains p as an output with minimum
and maximum delays taken from the divider's own sampling window at each corner, not only by the ``clk_div`` period.

Benches
-------

``tb/test_pll_ctrl.py`` closes the logic's loops around the model (``tb/plant.py``). The plant runs the model's
oscillator on the corner's parameters, drives ``clk_div`` and the two flags through a tristate PFD, and takes ``en``,
``hold``, ``shift``, ``band``, ``icp`` and ``p`` from the RTL. With ``hold`` high it runs the band at its settled
frequency at the held level. When ``hold`` falls it starts the model's loop from 0.7 vdd and steps it each reference
cycle with the ratio 16 + p. The corners are those of the model bench saved in ``tests/cases/corners`` by
``benches/save_corners.py`` from ``signoff sim`` of the model bench at each corner on the circuits of 5a03de6, and they
equal the model bench's parameters in the whole run of 2ea0789. The model bench runs only the bands of the search's
path, so the plant fills the others from a straight line through them.

A count of one clock over the other's window is one of two values, depending on the divider's phase when the window
opens. The model takes the lower, the whole periods of the window. The plant therefore puts a divider edge 10 ps before
each count opens, at the time the rule above gives, so the RTL's counts and the model's agree exactly and any change
of the window's timing shows as a wrong count.

.. list-table::
   :header-rows: 1

   * - Case
     - What it requires
   * - ``cold_start_tt``, ``_ss``, ``_ff``
     - the model's bands tried, counts, band and pump code, lock at the model's cycle, and lock held
   * - ``bands_shifted_across_a_step``
     - the bands moved over a whole step in seven places and to both sides of the threshold, each time the model's
       band and code and the nearest band (second review, case 2)
   * - ``spread_in_lock``
     - two triangles in lock with the flags from the loop's phase, ``locked`` high throughout, p equal to the model's
       modulator, and p = 8 after spread off (second review, case 4)
   * - ``small_frequency_errors``
     - the loop open with the oscillator 0.15, 0.5 and 1.2 % off either way, ``locked`` never high and ``cal_fail``
       after the lock wait (second review, case 6, and DR-4)
   * - ``loss_of_lock_and_relock``
     - the bands jump by two steps in lock, ``locked`` falls, and auto relock searches again and locks on the
       model's new band
   * - ``band_override``
     - the override band counted once, the model's pump code for it, and lock at the model's cycle
   * - ``reference_stopped``
     - the reference stops for 20 µs in lock, ``locked`` low and ``cal_fail`` high within 1 µs, and lock returns
       (DR-4)
   * - ``divider_stopped``
     - clk_div stops in the search and in lock, ``cal_fail`` within 64 cycles with vctrl released, and a start
       calibrates and locks after clk_div returns (DR-4)
   * - ``search_too_slow``, ``search_too_fast``
     - every band 15 % slow or fast, ``cal_fail`` at the model's cycle, vctrl released, never locked; too slow keeps
       no trial and fails at the lock wait (R-24)
   * - ``spread_and_start_in_one_write``
     - bands moved so that band 6 counts 1,016, lock with spread off, then spread and start in one write: no
       reference cycle with ``hold`` and ``spread_en`` both high, and the model's band and code (R-18)
   * - ``start_after_spread``
     - the same with start taken two to six cycles after spread, each from lock with spread off (R-18)
   * - ``depth_after_recalibration``
     - lock with spread and auto relock, DEPTH 3,932 written while the triangle runs, then start: step 503 after
       the recalibration and p equal to the model's divider at that depth (R-20)
   * - ``divider_never_starts``
     - clk_div never starts: ``cal_fail`` at the first calibration edge with ``hold`` low from that edge on (R-21)
   * - ``locked_falls_with_a_start``
     - a start written in lock: ``locked`` low on every cycle with ``hold`` high, then the model's band and code (R-22)
   * - ``target_in_band_0``
     - bands moved so that the target falls in band 0: no trial kept, gain counted in band 1, lock at the model's
       cycle and within 50 µs (R-24)

``tb/test_gain_cal.py`` checks ``gain_cal`` against the model's pump code for every difference from -40 to 119.
``tb/test_reset.py`` releases reset with every input but ``rst_n`` at X, and again at random values, with clk_div
running and with it stopped until after ``en``, and once in mid-calibration. It fails on any unknown output after
reset, and it also checks the registers. Icarus takes an ``if`` on X as false, so X on ``psel`` or ``penable`` leaves
the registers unchanged here, where gates could spread it. ``tests/test_rtl_synthesis.py`` reads the RTL with
``read_slang`` and synthesises it in Yosys with no latch, and rejects ``initial`` blocks and delays.
``tests/test_rtl_crossings.py`` checks the crossings as above (R-19, R-23).
