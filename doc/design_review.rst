Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked concrete cases
through it by hand and with numpy. A second reading of the plan against the specification followed. This page keeps
the result. Each row names the failing case, its severity, the fix and the test or run that covers it. A test marked
*pending* comes with a later part and is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The plan's 60 MHz per band over a 0.6 V window is 100 MHz/V while the filter assumed 150 MHz/V. With the
       slope within 15 % the bandwidth falls to 1.03 to 1.55 MHz and peaking reaches 1.85 dB at every corner.
     - serious
     - Kvco of about 170 MHz/V within 15 % over 0.3 to 0.9 V, Icp 180 uA, filter derived from the measured slope.
     - ``bank`` prints Kvco of every band at every corner from the local slope at lock, and the ``model`` bench
       prints the bandwidth and peaking rows at every corner.
   * - DR-2
     - The varactors put 1 to 4 pF on vctrl beside a 0.5 pF third capacitor, so the third pole falls to 2 to
       7 MHz and peaking reaches 4.3 dB.
     - serious
     - The measured vctrl load is part of C3 (R3 3.2 kOhm into 2.5 pF in all).
     - ``bank`` measures the load from the charge that vctrl's source delivers over a slow ramp across the window.
       The model and the loop bench measure it the same way, and the agreement row compares the model with the
       transistors.
   * - DR-3
     - A one-sided MSB-first search leaves up to one step plus one count plus half the spread, so vctrl may need to
       sit outside the pump's window at 1.14 V.
     - serious
     - Compare each count with a half-step offset so the search ends on the nearest band. The sign of that offset is
       corrected by case 2 below.
     - The model performs the search, and ``tests/test_model.py`` shifts the bands across a whole step. The
       ``drift`` bench checks the lock point after a temperature swing. The logic bench's
       ``bands_shifted_across_a_step`` requires the model's band and the nearest band in nine places.
   * - DR-4
     - A one-edge-in-64 frequency check passes any error under 1.56 %, and a stopped reference leaves ``locked`` high.
     - serious
     - Lock on phase from the PFD's flags, a 1,024-cycle count as backstop, watchdogs in both clock domains, and
       ``cal_fail`` instead of a hang.
     - The PFD's flags are tested by ``lockflag`` at every corner. The logic bench's ``small_frequency_errors``
       (loop open, 0.15 to 1.2 % off either way, ``locked`` stays low), ``reference_stopped`` (20 us, lock drops
       and returns) and ``divider_stopped`` (``cal_fail``, no hang). The model's lock time uses this detector, and
       the cold-start cases find the RTL's lock at the model's cycle.
   * - DR-5
     - A MASH 1-1-1 with zero input and non-zero state keeps p moving between 5 and 11, adding about 0.8 ps rms of
       jitter with spread off.
     - serious
     - Accumulators and difference registers are held at zero while spread is off.
     - cocotb case of ``mash111``: spread on for 20,000 cycles, then p = 8 on every later cycle, and p resolved
       from reset with ``clk_div`` stopped. The reset test of ``pll_ctrl`` with clk_div stopped until ``en``.
   * - DR-6
     - Off bank switches biased at vdd see 1.68 to 1.80 V between gate and drain at ff.
     - serious
     - Off switches are biased at vdd/2.
     - ``bank`` stress_v over every device and every band at every corner, and the bank fault.
   * - DR-7
     - At enable the amplitude loop drives vbias to its rail and the swing overshoots the rating at every power-up
       and band change.
     - serious
     - ``vco_amp`` holds vbias near vdd while disabled, releases it by a slow ramp and bounds its range.
     - ``bank`` runs from enable through band changes and takes stress_v over the whole transient.
   * - DR-8
     - The shortest ``clk_div`` period is 20 oscillator cycles (6.3 ns), so a flow constrained at 8 ns passes while
       ratio-20 cycles fail. p must settle before the last 2/3 cell samples it.
     - moderate
     - The flow constrains ``clk_div`` at 6.3 ns, and p comes straight from ``clk_div`` flip-flops.
     - ``mmd`` switches p every cycle from kit flip-flops clocked by the divider at every corner. The ``flow``
       bench (``flow/run.py``) constrains ``clk_div`` at 6.3 ns with a 5 % derate at the slow and fast corners. Its
       netlist puts an output buffer after each bit of p, and an inverter after p3's flip-flop, whose reset value is
       1, and it times them against the divider's window (case 3 below).
   * - DR-9
     - The plan's benches add up to 25 to 80 minutes on 8 cores, with a single-thread loop run of up to an hour.
     - serious
     - ``loop`` measures only what it needs, the transistor run is 64 reference cycles fixed after timing a 20 ns
       slice at ss, faults aim at short benches.
     - The 20 ns ss slice and the time of each bench are recorded in the design notes.
   * - DR-10
     - An ideal 0.5 % triangle gives 16.1 dB of peak reduction in a Gaussian 100 kHz filter and 15.2 dB in a
       rectangular one.
     - moderate
     - Peak reduction is read with a Gaussian filter of 100 kHz at -3 dB.
     - ``tests/test_measure_spread.py`` (16.07 dB Gaussian and 15.18 dB rectangular on the ideal triangle), and
       the model's peak_reduction row at every corner.

Second review
-------------

Every case below held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pump stays on during the band search. With the band 20 MHz high, the PFD slips cycles, the pump sinks
       about 90 uA on average and drags the held vctrl by 0.45 V through the 5 kOhm divider.
     - serious
     - ``hold`` also holds both PFD flip-flops in reset, so up and dn stay low and the pump is off.
     - ``hold`` runs PFD, pump and filter held with the oscillator off frequency, at every corner, against one
       count of the search.
   * - 2
     - Band bit 1 adds capacitance, so an MSB-first search ends on the lowest band at or above its threshold.
       Adding half a step to the target leaves the result 0.5 to 1.5 steps high.
     - serious
     - Band polarity is defined (1 adds capacitance, lowers f), and each count is compared with the target minus
       half a step.
     - The logic bench's ``bands_shifted_across_a_step``, and the logic fault, which sets the threshold at the
       target plus half a step and fails seven of its cases.
   * - 3
     - With spread on, p changes every ``clk_div`` cycle. A late p3 taken old with the other bits new turns a 7 to 8
       step into a ratio of 16, and the flow constrains only the period.
     - serious
     - p's arrival window is derived from the divider and set as output delays in the flow.
     - ``mmd`` checks every ratio with p switching every cycle at every corner. ``benches/p_window.py``
       (``make p_window``, outside CI) measures the divider's window at tt, ss and ff into ``flow/p_window.tcl``,
       and the ``flow`` bench times p against the window of ss at the slow corner and of ff at the fast one
       (``setup_slack``, ``hold_slack``).
   * - 4
     - A late-flag sample 0.5 ns after the reference edge flags ordinary MASH lag on about 7 % of cycles, so
       ``locked`` drops whenever spread is on.
     - serious
     - The flags are sampled about 1.5 ns after the edge at tt, at least 0.9 ns at ff, beyond the largest MASH lag
       plus the reset pulse.
     - ``lockflag`` checks a 0.82 ns lag unflagged and a 2.5 ns lag flagged at every corner. The logic bench's
       ``spread_in_lock`` keeps ``locked`` high over two triangles with the flags from the loop's phase.
   * - 5
     - Calibrated at -40 C, the varactor's threshold moves the lock point up by 0.12 to 0.16 V at 125 C, more than
       the margin left in the tuning window.
     - serious
     - The gain calibration sets the pump code in the band that the search picks, and the drift bench shows
       the lock point well inside the window both ways.
     - The ``drift`` bench at tt, calibrated at -40 C and run at 125 C and the reverse, with its rows
       drift_window, drift_bandwidth and drift_peaking. On the drawn core, extracted, drift_window reads -0.039 V
       (whole run of 4d22174). Each half of the window must tune 41 MHz and tunes 31 to 32, so the row is listed in
       ``signoff/pending`` with R-14, whose repair must meet it. The design notes give three attempts.
   * - 6
     - A leading feedback edge is never flagged, so ``locked`` is high most of the time on a clock that slips cycles.
     - serious
     - A second flag, ``early``, samples dn the same delay after the feedback edge. The lock detector combines both.
     - ``lockflag`` checks a 2.5 ns lead flagged and a 0.82 ns lead unflagged. The logic bench's
       ``small_frequency_errors`` runs errors of both signs.

Review of the first loop
------------------------

The first loop on transistors was read netlist by netlist and rerun whole in a clean clone. The failing cases quote
that run's figures (schematic, ngspice).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - After the top band bit turns off at ff, ``vco_amp`` limit-cycles and the tank stops for about 40 ns, so the
       bank reads bands out of order (overlap -100 %).
     - serious
     - ``vco_amp`` is rebuilt as a linear loop. A peak detector against a replica drives a degenerated
       transconductance amplifier into vbias, the centre tap's 14 pF is the dominant pole with a 400 Ohm zero
       near 28 MHz, and the nonlinear attack and descent paths are gone.
     - ``amploop`` at every corner (rows amplitude_crossover, at least 13 MHz, and amplitude_margin, at least
       45 degrees, in band 8), the ``bank`` rows amplitude_settle after every band change and amplitude_steady over
       every hold, and bank_overlap. At ff the loop still rings without settling in bands 0 to 3 at vctrl 0.6 to
       0.9 V, about 15 ns a period, so amplitude_steady stands in ``signoff/pending``.
   * - R-2
     - The core pair's gate reaches 1.726 V against its drain at tt and 2.046 V at ff after band changes, and
       ``vco_buf``'s input inverters take the whole tank swing (1.705 V at tt).
     - serious
     - Band-switch gates behind 50 kOhm with about 1 pF (50 ns), a target of 0.12 vdd at the detector, and a
       capacitive divider of 0.6 at ``vco_buf``'s input.
     - device_stress over the whole bank transient at every corner. It is still unmet at ff and listed in
       ``signoff/pending``, with nine attempts in the design notes.
   * - R-3
     - Kvco at lock is 161, 132 and 107 MHz/V at tt, ss and ff. With the plan's filter and 180 uA the closed-loop
       bandwidth is 1.90, 1.52 and 1.22 MHz, below 1.4 MHz at ff.
     - serious
     - A two-bit pump code (45 uA times 3 to 6) set by a gain count at a second held level, 0.7 vdd, after the band
       search. The rule is in the control-logic page, and the model performs it.
     - The ``model`` bench's bandwidth and peaking rows at every corner, over the lock point and the reach
       that calibration, spread and drift allow, and the ``drift`` bench. Both rows are still unmet over the
       reach, because the band's slope falls toward the ends of the window, and stand in ``signoff/pending``.
   * - R-4
     - ``vco_amp`` needs about 100 ns to follow, near the loop's 1.3 MHz crossover, and the frequency moves with the
       amplitude. At ff the settled run lands 9.2 MHz above the short runs' prediction and the loop ends 115.6 ps
       off after 64 cycles.
     - serious
     - The amplitude loop's closed-loop bandwidth is 13 to 89 MHz, ten times the loop's crossover or more. The
       model carries the oscillator's transfer, the settled gain at DC and the frozen gain above the amplitude
       loop's bandwidth, both measured at the corner.
     - lock_corners at every corner from the loop bench's settling run, whose oscillator follows the settled curve
       through the amplitude loop's pole with the frozen gain above it, the agreement row on the ten transistor
       cycles, and ``amploop``'s gain_frozen_mhz_v and gain_settled_mhz_v.
   * - R-5
     - Each band is read at 0.3 and 0.9 V only, so the curves are straight lines and Kvco at lock is the window's
       mean slope.
     - moderate
     - ``bank`` reads five points a band and takes Kvco from a parabola through the three points nearest the
       lock point. The model's curve comes from the chosen band's own run of five or six points.
     - ``bank``'s tuning.csv at every corner and ``doc/plots/tuning.png``.
   * - R-6
     - The PFD's reset pulse is 530 ps at tt, so both pump sources conduct 6.6 % of the time, and the loop settles
       with the feedback edge 18 ps ahead.
     - moderate
     - One kit a21oi gate resets the PFD, 388 ps at tt, 543 ps at ss and 283 ps at ff. The PFD and pump alone
       settle with the feedback 5 to 13 ps late, so the 18 ps lead of the first loop was the unsettled end of the
       start step. The pump runs measure the on-time and the offset at each corner for the spur bench and the
       model.
     - ref_spur and ref_spur_mismatch, the jitter row (pump noise scaled by the measured on-time), and
       lock_corners.
   * - R-7
     - Five benches carry their own copy of the ngspice run and log check, and four more benches were due.
     - moderate
     - One runner, ``measure/ngspice.py``, and one package of block runs, ``benches/blocks``, that the model, loop,
       spur and bank benches call.
     - Every bench runs through the runner, read in ``benches/``.
   * - R-8
     - This table said that DR-2 is covered by an AC analysis, and the bank fault called a schematic change drawn.
     - minor
     - Both now say what is done.
     - Read in this page and in ``tests/faults/bank_msb_as_lsb.patch``.
   * - R-9
     - The coils hang the core from the vdd that also feeds the dividers, the PFD and the 4 mA CML buffer, and no
       bench measures the supply pushing.
     - moderate
     - The oscillator (core, amplitude limit and buffer) has its own supply pin, ``vdd_osc``, on ``pll``.
     - ``bank`` prints pushing_mhz_v at the lock point of band 8, or of the band nearest 3.0 GHz, at every
       corner.

Review of the corners
---------------------

The loop locked at tt, ss and ff and the model printed every row when this review read the netlists, the design
notes, the model's code and a whole ``.ci/run`` of 74304bf in a clean clone. Its failing cases quote that run
(schematic, ngspice) and the model on the parameters that its ``model`` bench measured.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-10
     - At ss the MMD's first TSPC cell skips edges when ck tops below about 0.94 V, and ``vco_buf`` gave 0.95 V
       settled and 0.93 V in the start's dip. The ``mmd`` bench drove the cells from a rail-to-rail kit buffer, so no
       row saw the real driver. Driven through the former ``vco_buf`` at 0.8 of the smallest settled swing, ck swung
       0.35 to 0.71 V at ss and all 210 periods were wrong.
     - serious
     - ``vco_buf`` keeps its input network and input inverters, and three AC-coupled NMOS gain stages with rppd loads,
       biased from a mirror, an inverter at its own threshold and the driver follow. An inverter biased at its own
       threshold gains less than 1 at 3.1 GHz at ss_cold, where the two thresholds add up to about the supply.
     - The own row divider_drive (``divdrive``) at tt, ss and ff, which drives ``vco_buf`` at 3.1 GHz from 0.8 of
       the smallest settled swing (0.86 V differential, band 15 at 0.3 V at ss_cold) into the MMD with p switched every
       cycle and into div2 with ``cml_buf``. The crossings table of the design notes has the same bench at the four
       crossings.
   * - R-11
     - ``mmd`` found no operating point at ss_cold, no oscillator range or spur was read at the crossings, and the
       four benches that ran there did so on older blocks.
     - moderate
     - ``mmd`` starts its transient from ``uic``. ``make crossings`` runs amploop, hold, lockflag, mmd, divdrive,
       spur at nominal and the bank's two end readings (``bank.py ends``) at ss_cold, ff_hot, ff_wcs and ss_bcs.
     - The crossings table of the design notes. Every block works there and meets its row's limit.
   * - R-12
     - The half-current pump fault moved only the bandwidth and peaking rows, which already fail, so sign-off could
       not count it.
     - moderate
     - ``tests/faults/pump_min_length.patch`` drew the pump's current sources and replica units at 0.13 um, and the
       jitter row caught it. That row reruns the model bench at three corners, 1182 s of the whole run of 4d22174,
       so it is replaced by ``tests/faults/pump_reference_width.patch``, the pump's reference resistor 1 um wide
       instead of 2 um, which halves every pump current. The drift bench's bandwidth row, the model on the curves of
       both ends of the temperature range at tt, is met without it.
     - ``[[fault]]`` on drift_bandwidth, which reruns the ``drift`` bench at tt.
   * - R-13
     - ``benches/steps`` closed the first loop from first-cut presets, and ``make steps`` ran them.
     - minor
     - The decks and their behavioural stand-ins are removed. Their table stays in the design notes as the record of
       the first closure.
     - Read in the tree and the Makefile.
   * - R-14
     - The worst bandwidth over the reach is 0.99, 0.92 and 0.81 MHz at tt, ss and ff, peaking 1.94 dB at ff, and at
       ss the reach also runs above the window, to 2.67 MHz at 0.57 to 0.64 V. The band's slope falls from about
       170 MHz/V mid-window to 63 to 91 MHz/V at its ends, and the best of the four pump codes at every point still
       gives 1.18 MHz at ff.
     - serious
     - None yet. Three attempts are recorded in the design notes, so the rows stay open until the whole
       specification is built. The repair is then a flatter and wider varactor curve, finer bank steps, a wider and
       finer pump code and a gain count near the lock point, with its own review.
     - The bandwidth and peaking rows over the reach, listed in ``signoff/pending``.
   * - R-15
     - ``device_stress`` is 1.789 V at ff, and nine holds of bands 0 to 3 ring without settling there.
     - serious
     - None yet. Nine and three attempts are recorded, so both rows stay open under the same rule. The directions
       are slower band-switch gates with longer holds and a retuned detector pole and centre tap. On the drawn core,
       extracted, band 0's closed run in ``amploop`` holds a limit cycle at ff, and settling after a band change
       reads 147.3 ns there (whole run of 4d22174). Three attempts on the extracted core's detector and centre tap
       end the limit cycle, but the best reads 14.58 degrees at ff and 12.65 MHz at ss (design notes). A loop gain
       that falls with the bank's setting is the next direction.
     - device_stress, amplitude_steady and amplitude_settle, listed in ``signoff/pending``.
   * - R-16
     - The model counted half the spread either side of the band's frequency at vdd/2, but the search calibrated at
       a ratio of 24, so the down-spread moved the lock point by the whole 15 MHz below it. The reach margin was
       -3.3, -6.3 and 0.0 MHz at tt, ss and ff, and no bench printed it.
     - serious
     - The search's target is the ratio of 24 with spread off, 1,024 counts, and a trial is kept at 1,019 counts or
       more, in the model and the bench alike. The reach is then half a step, one count and the drift above the
       band's frequency at vdd/2, and the whole spread more below it. The ``model`` bench prints reach_margin_mhz.
       A target at the spread's centre was tried first (whole run of c09d0f2). It moved the drift bench's lock point
       26 mV above the window at tt, so it was dropped.
     - The own row reach_margin (at least 0 MHz) at tt, ss and ff. It reads -10.77, -13.82 and -7.38 MHz in the whole
       run of 292949b and is listed with R-14, whose repair must meet it. ``drift`` reads 0.188 V at tt there.
   * - R-17
     - Every count of the search started on the edge that set its trial bit, while the bank's gates turn over in
       about 50 ns and the envelope settles for up to 96 ns at ff. An MSB trial then counted a 176 MHz step for about
       50 ns, about 0.4 of the 5-count margin.
     - moderate
     - Each count waits 32 reference cycles (256 ns) after its band changes, in the control-logic page and the
       model. The model's lock time rises to 47.54, 47.08 and 47.41 us at tt, ss and ff (whole run of c09d0f2).
     - lock_time at every corner, and the logic bench's cold-start cases, in which the plant opens each count 32
       cycles after the band change and the RTL's counts equal the model's.

Review of the logic
-------------------

This review read every file of ``rtl/`` against the model and the control-logic page, with the cocotb benches, the
plant, ``vco_buf``, the divider's drive bench, the fault patches, ``signoff/pll.toml``, ``signoff/pending`` and a
whole ``.ci/run`` of 94c765e in a clean clone. It reproduced R-18, R-20, R-21 and R-22 as cocotb cases on a copy of
94c765e. Each new case of the logic bench and the crossing check below failed on the logic of 94c765e and passes on
the repaired logic (design notes, Control logic).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-18
     - Spread and start in one write, in lock with spread off at tt with the bands moved so that band 6 counts
       1,016: RELOCK read the synchronised busy flag before the one-cycle request had crossed, the search ran with
       the triangle, and it kept band 6 where the model keeps band 5. A start two cycles after spread did the same.
     - serious
     - The sequencer counts the cycles since its registered request or the synchronised busy flag was high, spread
       is quiet after 16, more than a request's round trip of at most six at 85 MHz of clk_div (band 15 at ss over
       a ratio of 31), and RELOCK starts the search only while spread is quiet and ``ref_lost`` has cleared.
     - the logic bench's ``spread_and_start_in_one_write`` and ``start_after_spread`` (start two to six cycles
       after spread), each requiring no cycle with ``hold`` and ``spread_en`` both high and the model's band and code
   * - R-19
     - ``spread_request`` (``spread && state == RUN``) and the triangle's ``busy`` (``state != IDLE || spread_en``)
       were decodes of binary state that fed synchronisers, so a passing state code could cross as a pulse.
     - moderate
     - Each is a flip-flop of its own clock, ``sequencer.spread_request`` on clk_ref and ``triangle.busy`` on
       clk_div.
     - ``tests/test_rtl_crossings.py``, which fails when a synchroniser's first stage is fed by anything but a
       flip-flop of the sending clock (``late`` and ``early`` excepted) and reported both on 94c765e, and the
       crossings table with each source flip-flop
   * - R-20
     - Lock with spread and auto relock, DEPTH 3,932 written while the triangle runs, then start: the register block
       waited for eight quiet cycles of the CTRL bit, which stays 1 through the recalibration, and the triangle came
       back with step 1,006 instead of 503.
     - moderate
     - ``depth_applied`` follows DEPTH while spread is quiet as the sequencer counts it, and moves at the latest on
       the edge that raises a request.
     - the logic bench's ``depth_after_recalibration``: step 503 and p equal to the model's divider at that depth
   * - R-21
     - clk_div never starts: ``cal_fail`` 125 cycles after ``en`` and FAILED with ``hold`` held high.
     - minor
     - Every branch of the sequencer into FAILED on a clock fault clears its hold, and the search's abort is the
       clock fault itself, taken before a start, so ``hold`` is low from the edge that raises ``cal_fail``.
     - the logic bench's ``divider_never_starts``
   * - R-22
     - A start written in lock left ``locked`` high for two cycles with ``hold`` high.
     - minor
     - Disarming clears ``locked`` on the edge that sees it, before the search raises ``hold``; arming still waits
       for the flags.
     - the logic bench's ``locked_falls_with_a_start``
   * - R-23
     - STATUS read ``locked``, ``cal_done`` and ``cal_fail`` gated by the clk_div flip-flop ``ref_lost`` with no
       synchroniser, and the crossing was missing from the page's table.
     - minor
     - The register block reads them gated by ``ref_lost_sync``. The outputs to the analog part keep the clk_div
       flip-flop.
     - ``tests/test_rtl_crossings.py``, which fails when a flip-flop reads one of the other clock and reported
       ``registers.prdata`` on 94c765e, and the crossings table
   * - R-24
     - A search that keeps no trial bit counted band 0 too, and ``hold`` fell 6,704 reference cycles (53.6 us) after
       ``en``, over the 50 us lock time.
     - moderate
     - Band 0 gets no count: the gain is counted in band 1, the last trial, and band 0 is set as ``hold`` and
       ``shift`` fall, on the normal timeline. A band 0 too slow for the target fails at the 2,048-cycle lock wait.
       The model does the same.
     - the logic bench's ``target_in_band_0`` (lock at the model's cycle, 47.23 us) and ``search_too_slow``
       (``cal_fail`` at the lock wait at the model's cycle), and ``tests/test_model.py``
   * - R-25
     - The nets between ``vco_buf``'s gain stages carried no estimated wire capacitance while yp and yn carried
       2 fF each. With estimated loads on every such net, the buffer alone gave 12 wrong periods of 210 at ss
       (``divdrive``, ck's lowest top 0.943 V).
     - minor
     - Wire loads at 0.17 fF/um from a layout of two mirrored rows, 2 to 4 fF on each stage's nets and 10 fF on
       vb, each with its reason. Input inverters of twice the width restored the drive but loaded the tank, and the
       envelope's settling at ff rose to 112.3 ns (whole run of e943973). The input stage is therefore as before,
       with XCSP at 12 fF beside 3 fF of wire, and the gain stages take twice the mirror current. No wrong period at
       tt, ss and ff.
     - ``divider_drive`` and the bank rows at tt, ss and ff.
   * - R-26
     - The ``reach_margin`` row's description in ``signoff/pll.toml`` said half the spread either side, while the
       model takes the whole spread below.
     - minor
     - The description says half a band step, one count and 14 MHz of drift either side of the band's frequency at
       vdd/2, and the whole spread more below it, as ``model/run.py`` does.
     - reading
   * - R-27
     - The README's four plots came from the whole run of 0050851, before the buffer and search changes.
     - minor
     - The plots are drawn again by ``make plots`` from the run folders of the whole run of 2ea0789, which the README
       names.
     - reading
   * - R-28
     - In the loop bench's transistor run at tt and ff the phase error grew from about 152 to 165 ps over the first
       three reference cycles while the model fell from the first (ff: 130 against 107 ps after 10 cycles,
       agreement 14.8 %). The run started 2 to 4 MHz slow: the varactors drew their charge from the filter as the
       swing built from the kick, the pump took 20 to 38 fC a cycle while the reference followed fdiv through the
       mux, and the reference took over 6 ns after the kick. The preset was also the straight-line lock point,
       0.7 to 0.9 MHz below 3.0 GHz.
     - minor
     - The transistor run holds C1 and C2 at the lock point of the model's curve from just after the operating point
       until the reference takes over, after the last feedback edge but one of an 80 ns pre-run, and the bench
       fails when the three divider cycles before then read more than 0.2 MHz apart. The model starts at the same
       lock point. The whole run of 2ea0789 reads start_offset_mhz -0.10, 0.32 and 0.11 and agreement 4.6, 10.8
       and 1.8 % at tt, ss and ff.
     - the agreement row at tt, ss and ff, with start_offset_mhz printed, and ``tests/test_bench_loop.py``
       (switch, settling check, start offset, hold)
   * - R-29
     - ``amploop`` broke the loop at vbias in band 8 only and read 55 degrees at ff, while the bank bench's holds of
       bands 0 to 3 at ff ring at about 67 MHz. The fastest bands give the tank its highest impedance and the loop
       its highest gain, and no row read them.
     - moderate
     - The bench reads crossover and margin in bands 0, 8 and 15 at every corner, each band in a folder of its own
       and bands 0 and 15 without the vctrl steps, and prints the least of each and each band's figures. Bands 0 and
       15 add about 3.8 CPU minutes each over three corners.
       The bench also reads each band's margin from the ringing of its closed run after the preset, from the crossing
       after the last peak of a tenth of the level, by the decay of peaks of 2 mV or more, as the margin of the
       equivalent two-pole loop. The row takes the lesser of the two margins in the worst band. The whole run of
       2ea0789 reads 10.10 MHz in band 15 at ss and 32.45 and 4.96 degrees in band 0 at tt and ff, listed in
       ``signoff/pending`` with R-15, whose repair must meet them.
     - amplitude_crossover and amplitude_margin at the worst band at tt, ss and ff, the margin as the lesser of the
       broken loop and the closed run's ringing, and the bench's tests of the worst-of-bands selection and of the
       ringing fit on responses of known damping, an overdamped response, too few peaks, ripple under the floor, a
       growing ringing and runs too short.

Review of the drawn core and two-path tuning
--------------------------------------------

This review read the drawn core, its extraction and the flow, then the plan's two-path tuning and the amplitude
loop. Each row below names what covers it now. Rows marked *open* come with later work on the loop, the amplitude
loop and the logic's power, and are listed in ``signoff/pending`` where they hold a figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-30
     - Magic's netlist gave every device ``pre_layout=0``, which took 43.4 fF off each 100 um pair piece's gate
       (Magic's rules put back 12.5 fF) and 8.6 % off a varactor's swing, so the extracted bands lay about 55 MHz
       above the schematic's.
     - serious
     - One pair piece and one varactor were extracted alone and simulated with ``pre_layout`` 0 and 1 beside the
       schematic device. With 1 a piece is at most 3 % high, with 0 at least 19 % low, so 1 holds more of the real
       coupling (design notes, Extraction of the drawn core). With 1, band 0 at ss falls below ``bank_high`` and
       the re-centred tank starts too late at ss, so the merged netlist keeps 0. *open*, with the amplitude limit's
       start-up.
     - ``extraction_pre_layout`` in ``signoff/pending``; the comparison ran outside the repository;
       ``tests/test_merge_fingers.py`` checks the value written
   * - R-31
     - The pair's NWell, tied to x, 640.8 um2 and 104.2 um a side, added 65 to 100 fF to the substrate in neither
       netlist.
     - moderate
     - The kit's NWell junction ``ddnwpsub`` with the drawn area and perimeter on both x nets. The sign-off refuses
       it and any diode in the cell's netlists, so it sits beside the core in ``circuits/vco.spice`` and in the
       hand-wired oscillator of ``benches/amploop.py``, with a ``tool:`` row in ``signoff/pending``.
     - ``tests/test_well_junction.py``, and every bench that runs the oscillator
   * - R-32
     - The merge gave the pair one device of ng=125 a side where five pieces of ng=25 are drawn, and three of the
       four merged varactors had no source area, so the kit's card took its own.
     - minor
     - The schematic lists the pair as drawn, and the merge shares each net's fingers out among the schematic's
       devices by their ng, with vctrl's diffusion pooled over the varactors and split between source and drain.
       ``vco_core_fingers`` is gone from ``signoff/pending``, with its cause in the design notes.
     - ``tests/test_merge_fingers.py``, ``core`` in ``signoff/vco_core.toml``
   * - R-33
     - Spread and start in one write still pulse ``spread_request`` for one cycle.
     - moderate
     - *open*, with the logic's fine count and preset.
     - a cocotb case that the search starts within 20 reference cycles of the write, not written yet
   * - R-34
     - The flow leaves hold and three inputs unchecked.
     - moderate
     - *open*, with the logic's power and constraints.
     - the ``flow`` bench, not changed yet
   * - R-35
     - The logic is twice its size and ten times its planned power.
     - moderate
     - *open*, with the logic's power.
     - a logic power row, not built yet
   * - R-36
     - The oscillator's phase noise follows the ISF fit's settling, not the bias.
     - serious
     - *open*, with the amplitude loop.
     - ``vconoise`` and the model bench at tt, not changed yet
   * - R-37
     - The model extends the tuning curve past its measured points.
     - moderate
     - *open*, with the model's two tuning inputs.
     - a pytest case, not written yet
   * - R-38
     - The power rows and the datasheet leave a customer short, and the drift rows say met one way only.
     - moderate
     - *open*, with the customer's datasheet and the drift bench run both ways.
     - ``drift_both_ways`` in ``signoff/pending``
   * - R-39
     - The cold slow crossing was not rerun on the final buffer.
     - minor
     - *open*.
     - ``crossing_divdrive_ss_cold`` in ``signoff/pending``
   * - R-40
     - The jitter budget and the documents disagree.
     - minor
     - *open*.
     - reading
   * - R-41
     - One count of 2.93 MHz is 8 to 17 % of the gain count's difference, and the fine curve holds only 22 to 24 MHz
       above f(vmid).
     - serious
     - ``fcount``, a four-stage TSPC Johnson counter on div2's output, is built and reads no wrong state in 40
       samples at a 3.6 GHz input at tt, ss and ff. Its three bits cannot be added to the count of divider edges at
       the two ends of a window as planned (design notes, Fine counter), so the logic samples it at every
       reference edge. The preset aimed below vmid and the depth ramp are *open* with the logic.
     - ``fine_count`` and ``fine_samples`` at tt, ss and ff; the bandwidth rows with the loop, *open*
   * - R-42
     - The lock-time budget is stale, and a preset of 30 pF behind a ladder tap settles in 0.9 to 3.7 us.
     - serious
     - ``track`` presets its 10 pF from a 16-tap ladder while hold is high. The restated budget is *open* with the
       logic's timeline.
     - ``track_preset`` at tt, ss and ff, ``lock_time`` with the model, *open*
   * - R-43
     - The tracking reach is short below vmid, 61.8 MHz needed against the plan's 58, with the slice's own drift on
       top.
     - serious
     - The tracking slice between the gates is drawn at a quarter of the size that 62 MHz below and 47 MHz above f
       at vtrack's centre need. Each full-size slice delayed start-up at ss past the amplitude limit's release
       (design notes, Tracking slice). *open*, with the amplitude limit's start-up. The slice's own drift and
       pushing at -40 and 125 C are not measured yet.
     - ``tracking_reach_below`` and ``tracking_reach_above`` at tt, ss and ff from ``bank``; ``tracking_margin``
       and ``drift_window`` both ways, *open*
   * - R-44
     - A tracking slice on the source node needs 1.5 to 4 pF a side and collapses the fine window.
     - serious
     - The slice hangs between the gates through MIM capacitors, like a bank bit, its varactor's gate on vt, fed
       from vtrack through rppd.
     - ``bank``, ``core`` and ``device_stress`` at tt, ss and ff on the extracted core
   * - R-45
     - Band scheduling fitted at ss over-corrects at ff.
     - serious
     - *open*, with the amplitude loop.
     - ``amplitude_crossover`` and ``amplitude_margin``, listed in ``signoff/pending``
   * - R-46
     - A 20 mV offset is 3 MHz at ff, the integrator ran unclamped to a rail out of lock, and a 0.4 kHz tracking
       needed 2 ms of settling.
     - minor
     - ``track``'s offset with 3 sigma of the kit's mismatch is 8.24 to 12.66 mV over tt, ss and ff, it is frozen
       while ``freeze`` is high and clamped at 0.11 and 0.855 of vdd (0.119 to 1.088 V reached), and its unity
       frequency is 2.164 to 4.167 kHz, inside ``track_unity``'s 2.0 to 4.5 kHz (whole run of 61f3154).
     - ``track_offset``, ``track_clamp_low``, ``track_clamp_high`` and ``track_unity`` at tt, ss and ff; the lost
       reference case with the logic, *open*
   * - R-47
     - A divider of vdd misses the fine curve's steepest point at the far temperature.
     - moderate
     - vmid comes from a follower replica of the fine varactor's threshold below 0.915 of vdd, filtered at 10 kHz,
       and sits within 5.4 mV of the steepest point at tt, ss, ff and at tt at -40 and 125 C.
     - the design notes' runs (vmid); the bank bench's reading of vmid and ``drift_window`` both ways, *open*
   * - R-48
     - Comparisons of jitter, charge, capacitance and time passed within pytest's default 1e-12, 0.0 included, and
       the cold start allowed lock a cycle off the model's.
     - serious
     - ``abs=0`` on every such comparison with ``rel`` kept or tighter, or values in fC. The lock, override and
       cal_fail cycles equal the model's, and a case checks that ``locked`` rises on the 256th clean cycle. The
       tightened tests found the bank's vctrl charge 0.2 % short, which is repaired.
     - 27 planted bugs on a copy, each failing at least one test (17 of them passed before);
       ``lock_on_the_256th_clean_cycle`` in ``tb/test_pll_ctrl.py``
