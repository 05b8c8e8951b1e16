Control logic
=============

``pll_ctrl`` is not built yet apart from ``mash111``. This page holds the rules that it must follow, so that the
analog blocks already built and the logic still to come agree.

Signals to the analog part
--------------------------

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Rule
   * - ``en``
     - to bias, pump and oscillator
     - High from the start of calibration. The oscillator's amplitude limit needs about 1 µs after it rises.
   * - ``hold``
     - to ``pfd`` and ``lf``
     - High during every count of the band search. It parks vctrl at vdd/2 and also holds both PFD flip-flops in
       reset, so the pump is off and cannot drag the held voltage.
   * - ``shift``
     - to ``lf``
     - High only while ``hold`` is high, for the gain count. It moves the held vctrl from vdd/2 to 0.7 vdd.
   * - ``icp[1:0]``
     - to ``cp``
     - Pump code from the gain calibration. Icp is 45 µA times (3 + code), so code 1 gives the nominal 180 µA.
   * - ``band[3:0]``
     - to the oscillator
     - Bit 1 closes its switch, adds capacitance and lowers the frequency.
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
trial bit is set, and a trial that is not kept is cleared on the same edge that sets the next one. It also waits after
the band falls back to band 0 for its count when no trial was kept.

Gain calibration
----------------

The bandwidth moves with the product of Icp and the oscillator's gain, and the gain at lock differs by half between
corners. The logic therefore measures the gain in the chosen band and sets the pump code from it.

After the search, the count of the final band at vdd/2 is already known, because the final band is the last trial
that was kept. The logic raises ``shift``, waits 256 reference cycles while the held level moves through C1 (a time
constant near 0.5 µs), and makes one more count of 1,024 reference cycles with vctrl held at 0.7 vdd. Then ``hold``
and ``shift`` fall together, and the loop closes from 0.7 vdd. The difference of the two counts is the gain over 0.2 vdd in counts (about 14 at 170 MHz/V and 1.2 V). The
pump code is the one that makes (3 + code) times the difference closest to 56, and a tie goes to the lower code.
When no trial was kept (band 0), the logic counts band 0 at vdd/2 first. When the last trial was not kept, the band
returns to the last kept trial as ``shift`` rises, and the wait of 256 cycles covers that band change too.

Icp follows vdd/R through the pump's V/R reference and the held step is a fixed fraction of vdd, so the product of
Icp and the measured gain does not depend on the supply. The loop model performs the same steps on the counts that
its corner's tuning curve gives.

The search and the calibration take five counts of 1,024 reference cycles, four waits of 32 cycles and the wait of
256 cycles, 5,504 cycles or 44 µs. That leaves about 6 µs of the 50 µs lock time for the amplitude loop's first
microsecond, the loop's settling and the 256 cycles of the lock detector. When no trial is kept, the count of band 0
and its wait add 8.4 µs.

Lock detection
--------------

``locked`` is set after 256 reference cycles in which neither ``late`` nor ``early`` was seen, and is cleared by four
flags of either kind in 64 cycles, by a 1,024-cycle count more than one edge off, or by a missing edge in either clock
domain. Using both flags makes a feedback edge that leads as visible as one that lags.

Timing of p
-----------

The last 2/3 cell samples p3 once in every eight oscillator cycles. The flow constrains p as an output with minimum
and maximum delays taken from the divider's own sampling window at each corner, not only by the ``clk_div`` period.
