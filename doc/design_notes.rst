Design notes
============

Each design failure met while the first-cut blocks were built, with its cause and fix. Figures come from schematic
runs in ngspice unless a note says otherwise.

Oscillator core and bank
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The swing could not be set by vbias.
     - A source coil alone pins the source at vdd, so the swing grows until the gate falls a threshold below ground.
     - An rppd of 130 Ohm with a 2 pF MIM bypass between each source coil and its PMOS source sets the DC current,
       and vbias then controls the amplitude.
   * - The varactor slice on the coil side reached 1.60 V at tt.
     - The source node swung too far.
     - C2 was made larger than C1 so the source swings less.
   * - Kvco of one slice covered only about 0.3 V on either side of its bias point.
     - An NMOS varactor's slope is steep and narrow.
     - Two slices biased 0.27 V apart. A third slice biased at vdd through a MIM flattened the slope to 6 % but put
       1.49 V on its gate and was dropped.
   * - The 10 nH source coil had a Q of 6.2.
     - Its oxide capacitance scaled with L.
     - Parasitics scale with the square root of L, giving Q 10.3 to 11.6.
   * - The bank bench read bands out of order (overlap -100 %) and Kvco of 134 to 301 MHz/V.
     - Frequencies were taken a few ns after each vctrl step or band change while the amplitude loop was still
       settling, and this core's swing moves 1.5 to 3 times over the vctrl window at a fixed vbias.
     - The bench now crosses the window once by a slow ramp and sweeps the bands one bit at a time at each end, and
       reads each frequency from the last 2.5 ns of a hold (overlap 82.1 % at tt). Kvco still reads 94 to 185 MHz/V
       at tt against 170 MHz/V within 15 %.
   * - The first bench took 18 minutes at tt, and wrdata's default precision gave non-increasing time.
     - One long transient with fine steps, and too few digits.
     - Fewer points, and ``set numdgt=12``.
   * - Hand decks hid the sensitivity of the swing to vctrl.
     - They used a fast behavioural amplitude loop.
     - Every later check uses the real ``vco_amp``.

Attempts on the largest device voltage of the bank (``device_stress``, limit 1.65 V), all from the ``bank`` bench at tt
unless stated. The largest pair is always drain to source of an off bank switch, which carries most of the
differential gate swing. The design review's case (DR-6) looked only at gate to drain.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - stress_v
   * - 1
     - source resistor 75 to 130 Ohm, pair 300 to 500 um
     - 1.74 V
   * - 2
     - varactors 125 to 75 um
     - 1.648 V at tt, 1.473 V at ss, 2.048 V at ff
   * - 3
     - coil parasitics scaled with the square root of L
     - 1.720 V
   * - 4
     - each bank switch split into two series switches of twice the width with a biased midpoint, so an off switch
       carries half the bit's swing. The worst switch fell from 1.72 to 1.594 V, and the worst pair moved to the core
       pair's gate during the swing's overshoot after a band change.
     - 1.6587 V
   * - 5
     - the bench crosses the vctrl window once by a slow ramp and sweeps the bands one bit at a time at each end
     - 1.7147 V, overlap 82.1 %
   * - 6
     - the hold after the all-bits band jump lengthened from 25 to 45 ns, so the overshoot's peak is seen
     - 1.7262 V at tt, 2.0457 V at ff
   * - 7
     - the amplitude loop rebuilt as a linear loop (120 uA amplifier, 16 pF centre tap), scratch band-jump runs at ff
     - 1.997 V at ff
   * - 8
     - 320 uA degenerated amplifier, band-switch gates behind 50 kOhm (50 ns), scratch jump runs at ff with gate time
       constants of 2 to 14 ns, 50 ns and none
     - 1.963, 1.935 and 2.003 V at ff
   * - 9
     - the same with vco_buf's input divided by 0.6 and the detector's inputs by 2, whole bank run
     - 1.550 V at tt, 1.433 V at ss, 1.788 V at ff

Attempt 9 is the bank bench of the whole sign-off run (its figures are in the README). The row stays unmet at ff. There
its figure follows where each sweep run starts from enable. It read 1.896 V and 1.911 V with the sweeps split in
three (whole runs of 1bdabb4 and 6b12baa) and 1.789 V with two (0050851).
When a top bit turns off, the amplitude first dips to 0.5 to 0.9 V differential within a few ns, partly because the
switch passes through a lossy region and partly as the tank's own response. The amplitude loop lowers vbias during the
dip, and the swing then overshoots to about 2.2 V differential. Gate time constants in the tens of ns barely help.
One of several hundred ns would, and it fits the band search's 8 us a decision but not the bank bench's holds, so it
is the next thing to try together with a bench that dwells longer after each band change.

Amplitude limit and oscillator buffer
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The swing overshot after a slow symmetric ramp.
     - vbias ran past the start-up point while the swing was still growing.
     - A separate fast pull-up path with a dead zone, off while the swing is on target.
   * - A fast pull-up by a 1:16 mirror made the swing pulse on and off.
     - Squegging of the amplitude loop.
     - Dropped in favour of the dead-zone path.
   * - The ramp ran at half its intended rate.
     - An NMOS input pair at 0.6 V common mode starved the tail.
     - A PMOS input pair.
   * - Current flowed backwards through the output PMOS while disabled.
     - With vbias held at vdd, the output device conducted into a floating tail.
     - A switch in the load's source.
   * - A floor on vbias held the swing at 0.54 V at ss and did nothing at ff.
     - A divider tap through an NMOS moves the wrong way with corner.
     - Removed. The range is bounded by the amplifier's output swing.
   * - A 1:6 mirror pull-up had a 105 mV offset and rang.
     - Mirror mismatch inside the loop.
     - Replaced by the dead-zone path.
   * - The swing reached 1.734 V across devices at tt and 1.878 V at ff on an earlier core.
     - Oscillation started abruptly against a slow amplitude loop.
     - The later core with its source resistor and the fast pull-up.
   * - The first linear amplitude loop (40 uA into 2 pF) limit-cycled at ff near 33 MHz, the differential swing moving
       between 0.8 and 2.1 V.
     - The loop gain was about five times higher at ff than at ss (envelope gain 3.6 against 1.2 V/V, a slower envelope,
       more gm when cold).
     - The centre tap's capacitor became the dominant pole with a series resistor for a zero near 28 MHz, and the
       amplifier's input pair was degenerated by 240 Ohm so its gm holds over corners.
   * - With vbias held by a source, the tank oscillated in common mode at 3.26 GHz.
     - The grounded centre tap let both halves swing in phase.
     - A series resistor at the centre tap, 400 Ohm, damps the common mode.
   * - A 4 um start-up follower could not hold vbias against the amplifier.
     - Too weak for the 320 uA output.
     - 60 um.
   * - At ff vbias reached 0.657 V, the amplifier's output device went into triode and the DC gain fell to 3.3.
     - The detector's tap sat at 0.35 vdd.
     - The tap moved to vdd/2.
   * - The amplitude loop's crossover at ss was 5.15 MHz, then 9.36 MHz, against 13 MHz.
     - Too little transconductance into the 16 pF pole.
     - A 320 uA degenerated amplifier into 14 pF, 13.31 MHz at ss.
   * - In the amploop bench's AC run the servo dragged the replica tap, and the stimulus through the detector's
       divider added a false pole near 84 MHz.
     - Bench set-up.
     - The replica tap is held and the stimulus is applied at the detector's gates.
   * - At ff the envelope of bands 0 to 3 rings by about 10 % with a 15 ns period after each vctrl step from 0.6 V
       up, and does not settle within 40 or 45 ns holds (9 holds in the whole run).
     - The closed run of band 0 at ff rings at 65 MHz and keeps 0.82 of each peak a period, a margin of 3.5 degrees
       by the ringing, while the loop broken at vbias reads 43.3. Band 0 at tt reads 31.1 by its ringing against
       64.4 broken. The .ac of the detector and amplifier at rest misses lag that they have with a carrier.
     - Open. The bank bench counts such holds (row amplitude_steady) instead of stopping, so every other figure at ff
       is still printed. The amploop bench now reads the margin from the ringing too (below).
   * - The amploop bench's first ringing fit failed band 0 at ff. It refused any reading when the envelope still
       moved a tenth of its level in the closed run's last 50 ns.
     - Band 0 at ff rings 157 mV at 100 ns, and four peaks below a tenth follow before 150 ns.
     - The bench fails such a run only when fewer than three small peaks follow, so a sustained ringing still fails it
       and a slow one is read from its late peaks.

Amplitude loop in bands 0, 8 and 15
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``amploop`` bench breaks the amplitude loop at vbias in bands 0, 8 and 15 at vctrl = vdd/2 and prints the least
crossover and the least phase margin of the three under ``crossover_mhz`` and ``margin_deg``, the figures of the rows
``amplitude_crossover`` and ``amplitude_margin``. Each band runs the same three decks as band 8 did before, in a folder
of its own (``band0``, ``band8``, ``band15``), the three bands side by side. A closed-loop transient from a preset
gives the settled vbias, a transient with vbias frozen and stepped by 10 mV gives the envelope gain and its time
constant, and an .ac of ``vco_amp`` into the core at rest gives the detector and amplifier's response. Band 8 alone
also steps vctrl either side of the middle in both transients, for the settled and frozen tuning gains and the
closed-loop bandwidth that the bench prints as before. Bands 0 and 15 stop each transient where crossover and margin
need it, the closed run at 150 ns in place of 390 ns and the frozen run at 110 ns in place of 190 ns. Each band's
figures are printed as ``crossover_bandN_mhz`` and ``margin_bandN_deg``, names that no row holds, so signoff prints
them and judges only the worst. A dotted name such as ``band0.crossover_mhz`` would not do, since signoff's figure
reader drops a leading word with digits and a dot and would judge it as ``crossover_mhz``. The margin is now
printed to 0.01 degree.

.. list-table::
   :header-rows: 1

   * - Band
     - Crossover, MHz, tt
     - ss
     - ff
     - Margin, degrees, tt
     - ss
     - ff
   * - 0
     - 43.56
     - 24.37
     - 55.56
     - 65.41
     - 93.55
     - 45.40
   * - 8
     - 28.56
     - 13.19
     - 46.94
     - 83.47
     - 103.37
     - 55.19
   * - 15
     - 22.05
     - 10.10
     - 41.33
     - 90.47
     - 105.15
     - 62.03
   * - Worst (row)
     - 22.05, band 15
     - 10.10, band 15
     - 41.33, band 15
     - 65.41, band 0
     - 93.55, band 0
     - 45.40, band 0

Runs: ``build/sim/amploop-amploop-tt``, ``build/sim/amploop-amploop-ss`` and ``build/sim/amploop-amploop-ff``
(each with ``spec/amploop/CORNER/bandN/amploop.txt``). The envelope gain is -3.03, -1.89 and -1.50 V/V in bands 0, 8
and 15 at tt, -1.89, -1.19 and -0.97 at ss, and -5.06, -3.29 and -2.64 at ff, so band 0 always has the least margin
and band 15 the least crossover. Band 15 misses the 13 MHz row at ss with 10.10 MHz and is listed in
``signoff/pending``. Band 0 meets the 45-degree row at ff by 0.4 degree. The first ff run, on the ``vco_buf`` of
94c765e, read 56.02 MHz and 45.03 degrees in band 0, 47.13 MHz and 55.02 degrees in band 8 (the README's figures) and
41.59 MHz and 61.78 degrees in band 15. The wire loads of ``vco_buf`` moved band 8 from 29.53 to 28.56 MHz and from
85.4 to 83.5 degrees at tt, and by less than 0.2 MHz and 0.2 degree at ss and ff.

The bench's ngspice runs took these CPU minutes, each ``signoff sim`` alone with other work on the machine.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
     - Three corners
   * - 0
     - 1.22
     - 1.13
     - 1.42
     - 3.77
   * - 8
     - 2.73
     - 2.53
     - 2.99
     - 8.25
   * - 15
     - 1.23
     - 1.22
     - 1.45
     - 3.90
   * - Bench
     - 5.17
     - 4.87
     - 5.85
     - 15.89

Each extra band costs 1.1 to 1.5 CPU minutes a corner, about 3.8 over the three, and the bench about 7.7 more in
all. The wall time of a corner stays that of band 8's chain, 155 to 182 s, since bands 0 and 15 end after 70 to 90 s.
The bench's time-out is 30 minutes in place of 20, since its three runs at once now wait for three slots.

The margin at ff does not describe the loop there. The closed run of band 0 at ff in the same folder
(``band0/closed.dat``) rings at 65 MHz, 15.3 ns a period, after its preset, and each peak of the envelope is 0.72 to
0.78 of the one before, its excess over the final level falling from 0.36 V at 38 ns to 0.05 V at 145 ns. A two-pole
loop with 45 degrees of margin would keep under a tenth of each peak, and 0.77 is what it would keep with about 5
degrees. Band 8 at ff keeps about 0.2 of its first peak and band 0 at tt about 0.1. The envelope's own response, the
spectrum of the frozen run's step against that of vbias, lies within about 1 degree of the bench's single pole at band
0's crossover at ff and within 6 degrees in band 8, so the missing lag is in the detector, amplifier and centre tap as
they work with a carrier, which the .ac sees at rest. vbias sits at 0.71 V in band 0 at ff, where the .ac gives the
detector and amplifier 4.4 V/V at 100 kHz against 7.3 in band 8, the amplifier's output near triode. A hand run of the
bench's three decks in band 0 at vctrl 0.9 V at ff (``build/sim/amploop-hand-ff-band0-0v90``, 1.29 CPU minutes) read an
envelope gain of -6.16 V/V, 56.18 MHz and 48.52 degrees, so the window's end reads no lower than its middle by this
method. Not analysed further. The repair of R-15 needs a measure of the margin with the carrier running, such as a small
vbias step into the closed loop, and until then ``amplitude_steady`` is the row that sees the ringing.

Amplitude loop margin from the closed run's ringing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop broken at vbias sees the detector and amplifier in an .ac at rest, with no carrier, and reads more margin
than the closed loop shows. The ``amploop`` bench therefore reads a second margin from the closed-loop transient that
each band already runs, with no ngspice run added. It takes the envelope of the tank's differential swing over the
first 150 ns, half the peak-to-peak of each carrier cycle with the highest and lowest samples moved to the vertex of
a parabola, which takes out up to 3 mV of beat between the 6.7 ps step and the carrier. The level is the envelope's
mean over the last 50 ns. The peaks are the extremes of the excess over the level between its crossings of it. The
fit reads from the crossing after the last peak of a tenth of the level or more, so the preset's large-signal start
is never in it, and takes the first unbroken row of peaks of 2 mV or more, less the stretch that the run's end cuts.
A line through the logarithms of the peaks against time, with one offset for the peaks above the level and one for
those below, gives the decay, and their spacing gives the ringing's frequency. The damping of the equivalent pole
pair is then the standard second-order relation's, and its phase margin is
atan(2 ζ / sqrt(sqrt(1 + 4 ζ⁴) - 2 ζ²)). A tenth of the level bounds the small signal, since in band 0 at ff the
ratio of peaks a period apart is 0.821 to 0.826 below an eighth of the level and 0.71 to 0.77 above a quarter. The
floor of 2 mV is four times the largest wander of a settled envelope in the closed runs, 0.5 mV in band 0 at tt
(0.3 mV on this tree's ``vco_buf``).
Three peaks are the least that hold two peaks a period apart. A band with fewer peaks above the floor prints a line
in words and keeps its broken-loop margin. A closed run that is missing, unreadable or shorter than 150 ns fails the
bench, and so does one whose envelope still moves a tenth of its level in its last 50 ns without three small peaks.
The bench prints each band's ringing margin as ``margin_ring_bandN_deg``, and ``margin_deg``, the row's figure, is
the least over the three bands of the lesser of the two margins.

.. list-table::
   :header-rows: 1

   * - Band
     - Broken loop, degrees, tt
     - ss
     - ff
     - Ringing, degrees, tt
     - ss
     - ff
   * - 0
     - 64.37
     - 94.32
     - 43.29
     - 31.07
     - no ringing
     - 3.52
   * - 8
     - 83.21
     - 103.23
     - 53.84
     - no ringing
     - no ringing
     - 28.83
   * - 15
     - 89.53
     - 103.81
     - 61.43
     - no ringing
     - no ringing
     - 40.64
   * - Row, lesser of the two, worst band
     - 31.07, band 0
     - 94.32, band 0
     - 3.52, band 0
     -
     -
     -

Runs: ``build/sim/amploop2-amploop-tt``, ``build/sim/amploop2-amploop-ss`` and ``build/sim/amploop2-amploop-ff``
(each band's fit in ``spec/amploop/CORNER/bandN/amploop.txt``). The fits that read a margin are these.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Fit from
     - Peaks
     - Kept a period
     - Ringing
     - Damping
   * - tt, 0
     - 15.1 ns
     - 5
     - 0.161
     - 65.5 MHz
     - 0.279
   * - ff, 0
     - 119.0 ns
     - 4
     - 0.824
     - 65.3 MHz
     - 0.031
   * - ff, 8
     - 24.6 ns
     - 5
     - 0.187
     - 61.7 MHz
     - 0.258
   * - ff, 15
     - 17.7 ns
     - 3
     - 0.079
     - 57.6 MHz
     - 0.374

Bands 8 and 15 at tt and all three bands at ss settle after their dip from the preset without crossing their level
by 2 mV, so their broken-loop margin stands. Their envelopes are not plain first-order settling, though. Band 8 at tt
pauses near 20 to 25 ns on its way up. A hand fit of a damped sinusoid and a real pole to the same envelopes from
15 ns, which the bench does not run, reads a pair of damping 0.49, 0.65 and 0.50 in band 8 at tt, band 15 at tt and
band 0 at ss, 50.6, 62.4 and 51.5 degrees, and no complex pair in bands 8 and 15 at ss. All lie above 45 degrees and
above the row's figure at their corner. The same hand fit agrees with the bench within 2 degrees where both read
(32.6 against 31.07 in band 0 at tt, 3.3 against 3.52, 28.5 against 28.83 and 41.1 against 40.64 at ff). On the
closed runs of ``build/sim/amploop-amploop-{tt,ss,ff}``, made on the earlier ``vco_buf``, the same fit reads 33.01
degrees in band 0 at tt, 4.90, 29.44 and 41.35 in bands 0, 8 and 15 at ff, and no ringing in the other five.

The lesser margin misses the 45-degree row at tt (31.07) and ff (3.52), band 0 at both, and band 8 at ff misses it
too (28.83). The loop's pole pair at 57 to 66 MHz is far less damped than the broken loop gives, so the
detector and amplifier have more lag with a carrier than the .ac sees at rest. This is the ringing that
``amplitude_steady`` counts in the bank's holds at ff, and the repair of R-15 must meet this row.

The fit adds no ngspice run. The three ``signoff sim`` runs took 5.03, 5.27 and 5.81 CPU minutes at tt, ss and ff.

Bias, PFD, pump and filter
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The PFD's reset pulse is about 530 ps at tt, not 150 ps, and a 0.82 ns lag was flagged with a 1.5 ns sample
       delay.
     - The kit flip-flop's reset-to-Q (about 250 ps) and clock-to-Q (about 200 ps) add to the delay cell.
     - The sample delay is six kit delay cells (2.06 ns at tt, 1.5 ns at ff, 2.97 ns at ss), so a flag trips between
       0.82 and 2.5 ns of phase error at every corner.
   * - Icp came out at 287 uA.
     - The reference resistor was sized by the wrong number of squares.
     - l = 101.8 um.
   * - Icp was 9 % low.
     - The V/R amplifier had a 25 mV offset.
     - A wide follower and long mirror loads, leaving 1.6 mV.
   * - Up and down currents differed by 5 to 10 % at the window ends.
     - The kit's NMOS output resistance is poor (about 13 %/V at 2 um, ss, 125 C).
     - A one-eighth replica loop sets the down current equal to the up current at the actual vctrl.
   * - Mismatch was still 3.5 % at 0.9 V.
     - Five-transistor amplifiers in the replica loop tie the output swing to the input common mode.
     - A rail-to-rail input with mirrored outputs and Miller compensation with a 4 kOhm nulling resistor.
   * - The dummy node sat 55 mV below vctrl at 0.9 V at ss, sharing 11 fC a cycle.
     - Drain-induced barrier lowering of the buffer's pair and starved loads.
     - A narrower, longer pair and wide loads (13 mV), dummy capacitor 2 to 6 pF.
   * - The pump's bias input was left open and the replica amplifier's inputs were swapped.
     - Netlist slips.
     - Caught at the first simulation and corrected.
   * - The 0.7 vdd hold tap sat at 0.690 vdd.
     - The divider's end switches were about 230 Ohm.
     - 64 um and 24 um switches, 0.6987 vdd at tt.
   * - The shifted held level settled with a 2 us time constant.
     - It charged C1 through R1.
     - The divider holds C1 directly with 1 kOhm units, about 0.5 us. The logic waits 256 cycles before the gain count.
   * - The reset pulse was about 500 ps at tt.
     - AND gate, delay cell and NOR in the reset path.
     - One kit a21oi gate, 388 ps at tt, 543 ps at ss, 283 ps at ff, with no dead zone.
   * - Mismatch samples of the spur bench did not settle to a periodic ripple.
     - The zero-charge offset was found on a separate pump instance with another mismatch draw.
     - The offset is found on the ripple run's own instance from two short runs.
   * - KLU broke the pump's .noise, and the first noise band landed on a bump near 10 MHz from the pump's bias loops.
     - ngspice-45 uses KLU by default.
     - ``.option sparse``, and the floor is read over 0.5 to 5 MHz.

Dividers and output buffer
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first 2/3 cell failed at ss even at 2.5 GHz.
     - It sampled mi one period after fout rose, so the loop through the next cell had one period.
     - Sample mi on the edge that raises fout, which leaves two periods.
   * - A TSPC output glitched low and could clock the next cell twice.
     - A TSPC output that stays high across an edge glitches.
     - Logic chosen so that no flip-flop output stays high across an edge.
   * - The swallow stage reached only 0.65 V at ss, 3.6 GHz.
     - A stack of four PMOS.
     - nand(mi, p) in a static gate, leaving a stack of three.
   * - The div2 output node reached only 0.92 V.
     - The phase splitter loaded the dynamic node.
     - A buffer inverter in between and larger splitter devices.
   * - div2's duty was 44 %.
     - The output node falls one stage earlier than it rises.
     - A skewed buffer and a stronger output pull-up, 50.0 % at tt.
   * - The CML tail gave 3.27 mA instead of 4 mA.
     - A 12 um pair.
     - A 20 um pair.
   * - ib of the CML buffer rippled 59 mV.
     - Coupling from the tail.
     - A 0.6 pF MIM on ib, leaving 26 mV.
   * - ngspice crashed.
     - A ``.param`` named ``ps`` clashes with the MOS instance parameter.
     - Renamed.
   * - At ss the MMD's first cell skipped edges whenever ck topped below about 0.94 V, and ``vco_buf`` gave 0.95 V
       settled and 0.93 V in the start's dip (R-10). Driven from 0.8 of the smallest settled swing, ck swung only
       0.35 to 0.71 V at ss and every one of 210 periods was wrong (``divdrive`` at ss on the former buffer).
     - The 3u/6u output inverter loaded the input inverter down to a gain of about 0.6 at 3.1 GHz.
     - A light second inverter and three more, tapered. ``divdrive`` then gave no wrong period at tt, ss, ff, ff_hot,
       ff_wcs and ss_bcs.
   * - One added inverter gave a 77 % duty with ck's bottom at 0.49 V. Cross-coupled latches of inverters or DCVSL
       after the input stuck in one state.
     - Offsets grow along an unbiased chain whose stages do not reach the rails, and the input could not flip a
       latch.
     - Enough gain that the last two stages reach the rails.
   * - At ss_cold the tapered chain stuck with ck near 0 V, and the former buffer swung 0.39 to 0.66 V.
     - At ss and -40 C the two thresholds add up to about the 1.14 V supply. An inverter biased at its own trip
       point carries about 8 uA and gains less than 1 at 3.1 GHz, so the stages swung 0.27, 0.38 and 0.40 V peak to
       peak, and the chain's offset then saturated it.
     - Three NMOS gain stages with rppd loads, each AC-coupled and biased from a mirror, then an AC-coupled inverter
       at its own threshold and the 3u/6u driver. Hand decks of inverters AC-coupled at their own thresholds (20 and
       40 kOhm feedback, two or three stages) stuck or gave a 31 % duty, and four NMOS stages took 3.7 mW at tt.
       The buffer then took 2.20 mW at tt (hand deck, 4 ns of its supply current).
   * - ``divdrive`` drove ss_cold with 0.8 of 0.96 V, the smallest settled swing at tt, ss and ff, while the swing
       settles at 0.86 V there.
     - The swing was read at the three corners only.
     - The bench drives 0.8 of 0.86 V at every corner, the least settled swing at any corner or crossing (band 15 at
       0.3 V at ss_cold, settled band runs at 0.3 and 0.9 V of bands 0 and 15).

Wire loads of the buffer
~~~~~~~~~~~~~~~~~~~~~~~~

The nets between ``vco_buf``'s stages carry estimated wire loads at 0.17 fF/um, the kit's Metal2 figure for
routing (``libs.tech/librelane/config.tcl``). The estimate assumes a layout of two mirrored rows beside the tank,
each inverter at the middle of its straight 38 um feedback resistor, and the 76 um bias resistors running across
to a vb line between the rows. A local net of about 12 um gets 2 fF (a2 to a4, y2 and y3 of each side). xp, yp and
a5 carry half a feedback resistor each and get 3 fF. y4 reaches XC5's larger plate and gets 3 fF. y5 carries the
other half of XR5 and the driver's four gates and gets 4 fF. vb, a 60 um line to the eight bias resistors, gets
10 fF. ck and ckb run to the dividers, so their wire belongs to the parent. ``divdrive`` loads each with 10 fF
beside the cells. The oscillator runs of ``bank``, ``amploop`` and ``benches/blocks`` load them with the cells'
charge alone, and ``pll`` puts no wire on them.

The wires alone cost the drive at ss. Input inverters of twice the width restored it (attempt 3 below), taking
2.40 mW at tt against 2.23 mW before (hand deck, its supply current over the last 2 ns of 12 ns at 0.8 of the least
settled swing), but they loaded the tank more, and the whole run of e943973 read the envelope's settling at ff at
112.3 ns against the limit of 100 and 97.9 ns before, with 13 unsettled holds against 10. The final buffer keeps the
input stage of before, inverters of 1u and 2u with XCSP at 12 fF beside the 3 fF of xp's wire, so the tank sees the
same network as before, and takes the gain that the wires cost from twice the stages' mirror current (XRB 9 kOhm).
The stages' loads then drop 0.60 V, 0.67 V and 0.72 V at tt, y2p, y3p and y4p sitting at 0.60, 0.53 and 0.48 V
with the gates at 0.72 V, so every stage stays saturated, and the buffer draws 1.90 mA at tt and 1.48 mA at ss
(hand .op of the buffer alone with the tank's nodes at 0.6 V, on the header of each corner of the whole run of
2ea0789).

.. list-table:: ``divdrive`` at tt, ss and ff, 210 periods checked
   :header-rows: 1

   * - Corner
     - Buffer
     - Wrong periods
     - ck lowest top (V)
     - ck highest bottom (V)
     - ckb lowest top (V)
     - ckb highest bottom (V)
     - Run
   * - ss
     - former, no wire loads
     - 0
     - 1.135
     - 0.010
     - 1.162
     - -0.012
     - ``build/sim/buffer-divdrive-ss-before``
   * - ss
     - wire loads alone
     - 12
     - 0.943
     - 0.156
     - 1.069
     - 0.055
     - ``build/sim/buffer-divdrive-ss``
   * - ss
     - attempt 3
     - 0
     - 1.125
     - 0.013
     - 1.158
     - -0.009
     - ``build/sim/buffer-divdrive-ss-3``
   * - ss
     - final
     - 0
     - 1.076
     - 0.043
     - 1.139
     - 0.002
     - ``build/sim/coord-divdrive-ss``
   * - tt
     - former, no wire loads
     - 0
     - 1.238
     - -0.022
     - 1.250
     - -0.032
     - hand run of the bench
   * - tt
     - attempt 3
     - 0
     - 1.235
     - -0.018
     - 1.245
     - -0.028
     - ``build/sim/buffer-divdrive-tt-3``
   * - tt
     - final
     - 0
     - 1.234
     - -0.017
     - 1.243
     - -0.028
     - ``build/sim/coord-divdrive-tt``
   * - ff
     - former, no wire loads
     - 0
     - 1.302
     - -0.026
     - 1.310
     - -0.030
     - hand run of the bench
   * - ff
     - attempt 3
     - 0
     - 1.298
     - -0.023
     - 1.304
     - -0.026
     - ``build/sim/buffer-divdrive-ff-3``
   * - ff
     - final
     - 0
     - 1.298
     - -0.023
     - 1.304
     - -0.027
     - ``build/sim/coord-divdrive-ff``

The former buffer ran at ss by ``signoff sim`` before the change. At tt and ff it ran by hand, as
``benches/divdrive.py`` on the former ``vco_buf`` with the header and the other cells of the same corner's signoff run.
The same hand run at ss_cold gave 0 wrong periods and ck at 1.018 and 0.037 V, the figures of the design notes'
crossings table, which checks the method. The wire loads alone did not run at tt and ff. The final runs are on the final
text of the file.

The margin below the bench's drive is read from a hand deck of the buffer alone, driven as ``divdrive`` drives it
through 550 Ohm, ck loaded with 21 fF of MMD cell and 10 fF of wire and ckb with 9 fF and 10 fF, started from its
operating point and read over the last 18 cycles of 12 ns.

.. list-table:: ck's lowest top (V), hand deck, by the drive as a fraction of the 0.86 V least settled swing
   :header-rows: 1

   * - Corner, drive
     - Former buffer
     - Wire loads alone
     - Final
   * - ss, 0.8
     - 1.143
     - 1.012
     - 1.133
   * - ss, 0.6
     - 1.097
     - 0.944
     - 1.098
   * - ss, 0.5
     - 1.050
     -
     - 1.059
   * - ss, 0.4
     - 0.991
     -
     - 1.002
   * - ss_cold, 0.8
     - 1.088
     -
     - 1.132
   * - ss_cold, 0.6
     - 0.841
     -
     - 0.945
   * - ss_cold, 0.5
     - 0.761
     -
     - 0.858

Attempt 3 changed the input stage, so the tank's load changed, and ``bank`` ran at tt on that buffer
(``build/sim/buffer-bank-tt-3``, signoff sim on the working tree). Against the README's figures (whole run of
5ab41f7) the rows moved by at most 3 MHz, all within their limits. ``bank`` at ss and ff did not run.

.. list-table:: ``bank`` at tt
   :header-rows: 1

   * - Figure
     - README, former buffer
     - XCSP 9 fF (``build/sim/buffer-bank-tt``)
     - Attempt 3, XCSP 6 fF (``build/sim/buffer-bank-tt-3``)
   * - Lowest band, lowest frequency (GHz)
     - 2.756
     - 2.7545
     - 2.7554
   * - Highest band, highest frequency (GHz)
     - 3.302
     - 3.2979
     - 3.2992
   * - Least overlap (%)
     - 123.3
     - 123.8
     - 123.7
   * - Largest voltage across a device (V)
     - 1.550
     - 1.5441
     - 1.5432
   * - Envelope settling (ns)
     - 82.0
     - 82.2
     - 82.1
   * - Holds never settled
     - 0
     - 0
     - 0
   * - Supply pushing (MHz/V)
     - 4.4
     - 6.8
     - 4.8
   * - Lock run at the sweeps' lock point, from 3.0 GHz (MHz)
     - 0.01
     - 0.03
     - -0.01

The stress falls by 7 mV. The larger inverter loads the tank with some 13.5 kOhm in parallel at tt against
21 kOhm before (hand deck above), so the swing is a little smaller, and the amplitude loop makes up the rest.

Attempts on the buffer's drive with its wire loads, each checked by ``divdrive``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
     - Run
   * - 1. Wire loads alone, XCSP 12 fF for the 3 fF on xp
     - ``divdrive`` ss 12 wrong periods, ck 0.943 and 0.156 V
     - ``build/sim/buffer-divdrive-ss``
   * - 2. Input inverters 2u and 4u, XCSP 9 fF
     - ``divdrive`` gave 0 at ss, tt and ff, with ck at 1.119 and 0.017, 1.235 and -0.017, 1.298 and -0.023 V.
       ``bank`` at tt read the highest frequency at 3.2979 GHz and the pushing at 6.8 MHz/V.
     - ``build/sim/buffer-divdrive-ss-2``, ``-tt``, ``-ff``, ``build/sim/buffer-bank-tt``
   * - 3. As 2 with XCSP 6 fF
     - ``divdrive`` gave 0 at ss, tt and ff. ``bank`` at tt came within 3 MHz of the README, but in the whole run of
       e943973 ``bank`` at ff read a settling of 112.3 ns, over the limit of 100.
     - ``build/sim/buffer-divdrive-ss-3``, ``-tt-3``, ``-ff-3``, ``build/sim/buffer-bank-tt-3``, whole run of e943973
   * - 4. Input stage as before with XCSP 12 fF, mirror current twice (XRB 9 kOhm), final
     - ``divdrive`` gave 0 at ss, tt and ff, ck's lowest top 1.076, 1.234 and 1.298 V and highest bottom 0.043,
       -0.017 and -0.023 V.
     - ``build/sim/coord-divdrive-ss``, ``-tt``, ``-ff``

Other repairs were tried in hand AC decks at ss, each on the wired buffer, against its gain of 0.68 from g_p to
y4p at 3.1 GHz.

.. list-table::
   :header-rows: 1

   * - Repair
     - Gain from g_p to y4p at ss
     - Supply current at ss (uA)
   * - none (wire loads alone)
     - 0.68
     - 1063
   * - mirror current 1.5 times (XRB 12 kOhm)
     - 0.90
     - 1291
   * - mirror current twice (XRB 9 kOhm)
     - 1.04
     - 1475
   * - mirror current 1.5 times, loads at two thirds
     - 0.64
     - 1351
   * - XN2P twice as wide, y2p down at 0.45 V
     - 0.94
     - 1178
   * - XC2P at 30 fF
     - 0.75
     - 1063
   * - input inverters 2u and 4u, XCSP 6 fF (attempt 3)
     - 1.41
     - 1096

The larger input inverter gave the most gain for the least current, but it loads the tank (attempt 3), so the final
buffer takes the mirror current twice, which leaves the tank's load as it was.

``divdrive`` also ran at the four crossings of ``signoff/crossings.toml`` on attempt 3's buffer (signoff sim, outside
CI), and not on the final one. At ss_cold two of the 210 periods were wrong, against none with the former buffer.

.. list-table:: ``divdrive`` at the crossings, attempt 3's buffer
   :header-rows: 1

   * - Crossing
     - Wrong periods of 210
     - ck lowest top (V)
     - ck highest bottom (V)
     - Former buffer, wrong periods, ck top and bottom (design notes' crossings table)
     - Run
   * - ss_cold
     - 2
     - 1.096
     - 0.004
     - 0, 1.018 V, 0.037 V
     - ``build/sim/buffer-divdrive-ss_cold``
   * - ff_hot
     - 0
     - 1.160
     - -0.009
     - 0, 1.158 V, -0.013 V
     - ``build/sim/buffer-divdrive-ff_hot``
   * - ff_wcs
     - 0
     - 1.297
     - -0.022
     - 0, 1.302 V, -0.025 V
     - ``build/sim/buffer-divdrive-ff_wcs``
   * - ss_bcs
     - 0
     - 1.101
     - 0.042
     - 0, 1.095 V, 0.048 V
     - ``build/sim/buffer-divdrive-ss_bcs``

The two wrong periods at ss_cold are the first two that the bench checks, 7.97 and 27.95 input cycles where p
asked for 27 and 20, and every later period of fdiv and q is right. They come from the start of the run, not from
the drive. The run starts from ``uic``, and ck comes within 0.25 V of both rails in every cycle only from 8.1 ns,
5 ns after the MMD's reset. Out of that start the MMD gave periods of 7.06, 1.98 and 7.97 cycles and then one of
27.95 cycles, and the programmed ones from 23.1 ns. The bench skips two periods after reset, so its checked span
began at 11.55 ns, inside that start. With the former buffer ck came within 0.25 V of both rails from 9.0 ns, later
than now, but the MMD came out of the start with longer periods (12.07 and 9.97 cycles), and the checked span
began at 16.05 ns. At tt, ss and ff the checked span begins 6 to 16 ns after ck reaches the rails, with the former
buffer and the final one alike. ck's lowest top at ss_cold rose from 1.018 to 1.096 V, so the drive itself has
more room than before. The miss stays listed in ``signoff/pending``. The bench could begin its checked span a fixed
number of periods after ck first reaches both rails, with the span's length unchanged.

Failures met on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With estimated wire loads on the nets between its stages, ``vco_buf`` drove the MMD with 12 wrong periods
       of 210 at ss, ck's lowest top 0.943 V and highest bottom 0.156 V (``divdrive`` at ss, wires alone, with
       XCSP cut to 12 fF so that the input divider kept 21 fF).
     - Each stage lost 5 to 15 % of its gain at 3.1 GHz, the input inverter most. From g_p to y4p the gain fell
       from 1.05 to 0.68 at ss and from 0.71 to 0.46 at ss_cold (hand AC deck of the buffer about its operating
       point).
     - Input inverters of twice the width, 2u and 4u, with XCSP cut to 6 fF, so that the divider's lower side
       keeps 21 fF with the inverter's 12 fF and 3 fF of wire. The gain from g_p to y4p is then 1.41 at ss, 1.14
       at ss_cold, 3.08 at tt and 5.38 at ff, and ``divdrive`` gives no wrong period at tt, ss and ff.
   * - With XCSP at 9 fF, chosen so that the small-signal divider stayed at 0.62 at ss, ``bank`` at tt read the
       highest band's top at 3.2979 GHz against 3.302 GHz, and the pushing at 6.8 against 4.4 MHz/V.
     - At the tank's swing the larger inverter loads xp more than about its operating point, so the tank saw
       13.50 fF from each side against 12.02 fF at tt (hand deck, the fundamental of the current that a 0.55 V
       sine at 3.0 GHz draws from g_p).
     - XCSP at 6 fF, 12.57 fF from each side at tt, 12.39 fF at ss and 12.89 fF at ff against 12.02, 13.00 and
       11.44 fF before. The larger inverter's input moves more with corner, so no single size matches all three.

Modulator
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Three chained 24-bit adds came to about 6.0 ns at the slow corner in an ABC estimate, against the 6.3 ns
       ``clk_div`` period with derate.
     - The MASH stages were combinational in one cycle.
     - Pipelined stages with the carries lined up (4.7 ns in the same estimate, not a flow result).
   * - The pipelined MASH lost two cycles of input each time spread turned on, a 0.67 ns step of the divider's phase.
     - The state held at zero empties the pipeline.
     - A fill register holds p at 8 until the first carry reaches the output.

Closed loop
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first closed loop on transistors at tt ended 246.8 ps off after 64 reference cycles.
     - vctrl was preset from two short oscillator runs whose amplitude had not settled. This core's frequency moves
       with its amplitude, so the preset missed the lock point and the slow integral path of the filter had to pull
       the frequency in.
     - The lock point comes from a third, settled run at the first estimate, whose end state also presets the
       amplitude loop of the closed-loop run. The same run then ended 20.1 ps off.
   * - The loop at ff ends 115.6 ps off after 64 reference cycles (18.3 ps at tt, 12.9 ps at ss).
     - Not analysed yet. The oscillator gain at the ff lock point is 107 MHz/V against 161 MHz/V at tt, and ff is
       where ``vco_amp`` limit-cycles in the ``bank`` bench.
     - The amplitude loop now settles in tens of ns (R-4), the pump code follows the gain count, and the loop bench
       presets from settled runs of the chosen band. The whole run ends 4.5 ps off at tt and 32.0 ps at ff.
   * - The model bench stopped because an operating point fell outside the band's measured curve.
     - The reach of half a step, one count, half the spread and 14 MHz of drift (42 MHz) exceeds what band 7 covers
       below vdd/2 at tt.
     - The model reads bandwidth and peaking over the reach within the curve, and the ``model`` bench prints the
       room left as reach_margin_mhz, the row reach_margin. The drift bench checks the lock point after a
       temperature swing on its own.
   * - Readings of the oscillator jittered by about 0.2 MHz over 3 ns windows.
     - The divider's 24-cycle load pattern.
     - Frequency is read over 24 cycles, one divider period.
   * - Stepping one transient through the bands left drifts of up to 14 MHz.
     - The bank's switch gates now slew over about 100 ns.
     - Each band has a run of its own with steady bits, preset from the band run before it, and only the bands that
       the search counts are run.
   * - The phase noise estimate read -94 dBc/Hz at ff with an ISF rms of 5.4.
     - Single-node kicks put net charge on vbias, and a fit of each kick's slow settling with cancelling terms.
     - Differential kicks, and one settling shape for all kicks with its size as a Fourier series of the phase.
   * - The loop at tt settled with the feedback about 18 ps ahead.
     - The PFD and pump's own offset is 5 to 13 ps the other way, so the early feedback edge was the unsettled end of the 150 ps
       start step after 64 cycles (R1 C1 is about 1 us).
     - The loop now starts at the calibrated code and ends within 5.5 ps at tt. The model carries the measured offset.
   * - The model and loop benches stopped at ss on an oscillator run of band 4 that still moved 0.6 MHz in 16 ns,
       even with its hold doubled twice.
     - vbias was steady, but the edges of a 24-cycle reading scatter by about 1 MHz at ss with the time step.
     - Frequency is read over three divider periods (72 cycles) against the three before, within 1 MHz, and an
       unsettled run runs again with its holds doubled, three runs at most.
   * - The bank bench read repeated time points at the all-bits jump as an error.
     - ngspice accepts a repeated point at a breakpoint.
     - The bench's own reader drops exact repeats and still fails on time that goes back.
   * - The bank bench took about 34 CPU minutes a corner in one sweep run.
     - 4.8 us of 3 GHz transient with every band at five points.
     - Two sweep runs at once, the second starting in the band where the first ends, so every band change is
       still simulated.
   * - With the sweep split, the bank bench lost its jump reading.
     - The repeated first band of the second run was dropped by band, and the jump ends in that band too.
     - Only the holds before the second run's first band change are dropped, tested in ``tests/test_bank.py``.
   * - Under the planted bank fault the bank bench stopped with "no band reaches 3.0 GHz", so ``bank_low`` gave no
       value and sign-off's fault check could not count the fault (whole CI run of 2acff7d).
     - The pushing run needs a band that reaches 3.0 GHz, and the bench took its absence for a failed simulation.
     - With no band at 3.0 GHz the bench skips the pushing run, says so, and prints its other figures, so
       ``bank_low`` fails under the fault.
   * - The bank bench's longer sweep run took 26 minutes of wall time in the whole run, and the fault phase reruns
       it at every corner.
     - 2.8 us of transient in the run with the jump, against 2.36 us in the other.
     - Three sweep runs of 1.82 to 1.99 us at once, in the same band order.
   * - At ff four vctrl holds of bands 0 and 1 settled 35.2 to 35.7 ns after the step, against 35 ns allowed.
     - The amplitude loop rings about 15 ns a period there.
     - 45 ns vctrl holds.
   * - The spur bench's gain run in band 0 still moved 7.8 MHz at its end at ff.
     - The same ringing after the vctrl step, read over 10 ns halves.
     - 80 ns after the step and two divider periods in each half of the reading.
   * - The loop bench stopped at ss, first on its 30 ns pre-run (fdiv never at the reference period), then with a
       60 ns pre-run on only 17 of 69 reference edges paired.
     - The repaired oscillator starts slowly from the preset at ss, and the divider's first edges come irregularly (a
       12.6 ns gap), so reference edges placed on them do not match the loop run. Not analysed further.
     - Open, listed in ``signoff/pending`` (lock_corners, lock_start and agreement at ss).
   * - Hand reruns of that ss pre-run and loop run gave the same edges, so the runs are deterministic. The tank
       reaches full swing within 1 ns, overshoots to 1.40 V differential after the 50 mV kick and dips to 1.04 V at
       8 to 12 ns.
     - In the dip ck tops at 0.93 V, and at ss the MMD's first TSPC cell skips edges whenever ck tops below about
       0.94 V (replaying the simulated ck into the MMD alone shows it). Its settled top is 0.95 V. The skips made
       the start irregular, and small differences between the two decks then changed the count.
     - The reference pin is a kit mux that follows fdiv and switches to the 125 MHz source 1 ns after the first
       whole divider cycle, so the loop run repeats the pre-run up to the switch (checked to 1 ps), and any divider
       period off 8 ns after it stops the bench. The kick is 35 mV. ``signoff sim`` loop runs read 163.1 ps start,
       42.2 ps lock and 10.9 % agreement at ss, and 156.6 ps, 13.8 ps and 10.8 % at tt. The divider's 20 mV margin
       is mended in ``vco_buf`` (Dividers and output buffer above).
   * - The closed loop on transistors took about 38 CPU minutes a corner at tt for 64 reference cycles, and 56 to
       63 in the whole run of 7a8bb69, which took 156 minutes.
     - The whole PLL costs 6.4 ms of Newton iterations a time step, and the step stays near 7 ps (Bench times
       below).
     - The two-run form that the specification allows over 30 minutes a corner. The settling run keeps PFD, pump,
       filter and bias on transistors with the oscillator and the divider as the model has them, and gives the
       lock figure. Ten cycles with every block on transistors give the start figure, the count, the correction's
       sign, the power and the comparison with the model. The settling run's reference is an ideal source with
       50 ps edges on the PFD's pin, and its fdiv has no delay of its own, while the transistor run's reference
       passes a kit mux. Both runs read the phase error at the PFD's pins.
   * - A first settling run ended 0.7 ps or 9.3 ps off after 64 cycles, depending on how its curve ran between
       the measured points, against 13.8 ps on transistors.
     - The run started at the bench's lock point, read by straight lines between the points and 4.5 mV below the
       spline's, so it began 0.7 MHz off. The transistor run begins about 15 mV below its preset, since the
       varactors take charge as the swing builds from the kick, and its 13.8 ps was the tail of that error through
       R1 C1, not an offset. From the same start the model gives -7.7 ps at cycle 64 and the settling run -7.9 ps.
     - The settling run starts at the lock point of the model's own curve and runs 128 cycles, about one time
       constant of R1 C1. ``signoff sim`` loop at tt (working tree, 100 ps step): lock 7.6 ps, start
       156.6 ps, agreement 10.8 %, settling run against the model 13.7 %, correction 24.9 ps, 34.6 CPU minutes.
       The whole run of 1bdabb4, with the 20 ps step below, read lock 6.1, 15.8 and 7.4 ps, agreement 10.8,
       11.0 and 14.5 % and correction 24.9, 73.7 and 18.0 ps at tt, ss and ff.
   * - The settling run's phase error still wandered by 2.4 ps at ss and 4.5 ps at ff over its last 8 cycles
       (hand runs on the parameters that the loop benches of 7a8bb69 measured).
     - With a 100 ps maximum step the PFD's flip-flops met fdiv's 90 ps edge in one or two steps, so each
       cycle's detected phase carried an error of a few ps.
     - A 20 ps maximum step. The last 8 cycles then spread 0.44 ps at ss and 0.52 ps at ff, for 7.5 and
       6.8 CPU minutes. ngspice then wrote some breakpoints twice, so ``measure/spice.py`` drops an exactly
       repeated time point, as the bank bench's reader does, and still fails on time that goes back.
   * - The planted bank fault reran the bank bench at three corners, 2,073 s of the whole run of 7a8bb69.
     - A fault on a row reruns that row's bench at each of its corners.
     - ``benches/weights.py`` reads the capacitance each band bit adds at 3 GHz in one AC run of vco_core at tt
       and requires 1.6 to 2.4 times the bit below. It reads 2.03, 1.99 and 1.93 on the schematic and 0.12 for
       bit 3 under the fault, in about 3 s. The fault's command is that check, and ``make test`` runs it too.
   * - The search aimed at 3.0 GHz with spread off while the model's reach took half the spread either side, so
       the down-spread moved the lock point by the whole 15 MHz below the searched band's centre (R-16).
     - The search's target and the reach were defined apart.
     - The search aims at the spread's centre, 1,021.44 counts of 1,024, and keeps a trial bit at 1,017 counts or
       more, in ``model/calibration.py`` and in the bench's search, which imports the model's constants. The
       ``model`` bench checks that the model and the bench pick the same band and code on the same counts.
   * - Each count of the search started as its band changed, while the bank's gates turn over in about 50 ns and
       the envelope settles for up to 96 ns at ff (R-17).
     - No wait after a band change.
     - Each count waits 32 reference cycles (256 ns), twice the longest settling and more. ``signoff sim`` model at
       tt gives a lock time of 47.54 us against 46.51 us in the whole run of 0050851, with the same band 7, code 1,
       bandwidth 0.993 MHz, peaking 1.408 dB, jitter 0.644 ps and peak reduction 16.18 dB. reach_margin_mhz reads
       -3.34 at tt, unmet.
   * - In the whole run of c09d0f2 the drift bench read -26 mV at tt, against 190 mV in that of 0050851.
     - With the search aimed at the spread's centre, 2.56 counts lower, the search at -40 C keeps band 8 where it
       kept band 7. At 125 C that band reaches 3.0 GHz with spread off only at 0.926 V, above the pump's window.
       The other way the lock point is 0.488 V, 188 mV inside.
     - The search aims at a ratio of 24 with spread off, 1,024 counts, and keeps a trial bit at 1,019 counts or more,
       the other form that makes the search and the reach agree. The reach is then half a step, one count and the
       drift above the band's frequency at vdd/2, and the whole spread more below it. ``signoff sim`` drift at tt
       reads 0.188 V, with bandwidth 2.398 MHz and peaking 0.87 dB at the other end, and the search keeps band 7 at
       -40 C again. The model at tt keeps band 7 and code 1 with the same five rows, and its reach margin falls to
       -10.77 MHz from -3.27 MHz, since the low side now takes the whole spread. The whole run of 292949b read the
       same figures, and -13.82 and -7.38 MHz at ss and ff.
   * - The half-current pump fault moved only the bandwidth and peaking rows, which already fail, so sign-off could
       not count it. With the pump currents halved the model gave 0.53 MHz, 2.25 dB and 1.02 ps at tt against
       0.99 MHz, 1.41 dB and 0.64 ps.
     - A fault must turn a passing row into a failing one.
     - ``tests/faults/pump_min_length.patch`` draws the pump's current sources and replica units at 0.13 um. The
       pump still works (153 to 288 uA up at tt), but its flicker corner rises from 120 to 520 kHz and its white
       floor 3.3 times. ``signoff sim`` of the model bench with the patch gives jitter of 1.33, 1.85 and 1.07 ps at
       tt, ss and ff against 0.64, 0.97 and 0.50 ps, so the jitter row catches it at ss. The three runs took 11.8,
       9.8 and 9.4 CPU minutes, 8 to 11 minutes of wall time each. The fault is caught at ss alone, by 0.35 ps, so a
       later repair that lowers the jitter at ss must rerun it.
   * - The transistor run's phase error grew from 151.6 to 160.7 ps over the first cycle at ff and from 156.6 to
       164.2 ps over three at tt, while the model fell from the first. The agreement read 14.2 % at ff, 11.4 % at
       tt and 7.8 % at ss (hand runs of the loop bench of 9bae4ec on the netlists of the final runs below).
     - The run did not start where the model does. As the swing builds from the kick the varactors draw charge
       from the filter, and vctrl fell 15 mV at ff and 11 mV at tt within 3 ns. While the reference followed fdiv
       through the mux, fdiv led by the mux's delay and the pump took 20 to 38 fC a cycle (held hand runs), so
       vctrl kept falling at tt and ss, 22 and 33 mV below the preset by 57 ns. The reference took over 6 ns after
       the kick, and the pre-run's divider periods read 1.9 to 4.2 MHz slow at ff and 2.8 to 4.2 MHz slow at tt. The
       preset itself was the straight-line lock point between tuning points, where the oscillator with the filter
       held read 0.90 MHz slow at ff (the model's curve gives 0.84 MHz there) and 0.70 MHz slow at tt (hand runs of the
       pre-run's deck with the filter held).
     - The transistor run holds C1 and C2 through ideal switches at the lock point of the model's curve, where the
       settling run starts too, from 50 ps after the operating point until the reference takes over. vctrl
       follows through R3. The pre-run is 80 ns, the reference takes over after its last feedback edge but one,
       near 70 ns, and the bench fails when the three divider cycles before then read more than 0.2 MHz apart.
       The model starts at the same lock point with its amplitude loop settled. The bench prints
       start_offset_mhz, the oscillator's frequency over those three cycles against 3.0 GHz. The phase error now
       falls from the first cycle at every corner (table below).
   * - A first fix held all three filter nodes and switched after a 72 ns pre-run. At ff the bench stopped on its
       own check, its last three cycles reading 0.15, -0.11 and -0.07 MHz off (``build/sim/loopstart-loop72-ff``).
     - The amplitude loop still rang there, some 50 ns after the kick.
     - An 80 ns pre-run. tt then read -0.17 MHz, ss -0.05 and ff -0.08, with agreement 5.3, 6.1 and 0.7 % on an
       earlier ``vco_buf`` (``build/sim/loopstart-hold3-tt``, ``-ss``, ``-ff``).
   * - Held through 1 ohm, vctrl lost the ripple of about 9 mV peak to peak at twice the oscillator's frequency that
       the varactors put on it, and with vctrl free the held oscillator ran 0.1 to 0.2 MHz faster at ff and 0.11 MHz
       at tt (hand runs of the pre-run's deck). The start figure did not describe the loop after the release.
     - The hold reached vctrl itself.
     - Only C1 and C2 are held, and vctrl follows through R3 (3.2 kOhm, about 8 ns with C3 and the varactors).
   * - With the switches closed in the operating point, ngspice met a singular matrix in a node of the filter's
       hold divider during gmin stepping at ss, which voids the run (``build/sim/loopstart-hold2-ss``).
     - Every deck of this bench needs gmin and source stepping for its operating point, before the change too.
       The switches changed the path that the stepping took.
     - The switches close 50 ps after the operating point, which is then the one of the deck without the hold.

Runs of the final bench, each ``signoff sim signoff/pll.toml loop --corner C --out build/sim/loopstart-loop-C``
on the working tree (about 16 minutes of wall time each, the three at once), against the loop bench of 9bae4ec run
by hand on the same netlists:

.. list-table::
   :header-rows: 1

   * - Corner
     - start_offset_mhz
     - Start error (ps)
     - Correction (ps)
     - Lock error (ps)
     - Agreement (%)
     - Power (mW)
     - Before: agreement (%), correction (ps)
   * - tt
     - -0.08
     - 156.7
     - 81.3
     - 8.8
     - 7.6
     - 14.75
     - 11.4, 46.2
   * - ss
     - 0.30
     - 162.6
     - 85.8
     - 15.8
     - 10.5
     - 12.54
     - 7.8, 78.8
   * - ff
     - 0.11
     - 151.6
     - 63.3
     - 7.5
     - 1.6
     - 16.48
     - 14.2, 33.8

The settling run is unchanged, and its lock error equals that of the hand runs at each corner. The loop run now
costs 6.2 to 6.6 CPU minutes against 3.9 to 5.4 in the hand runs, and the bench
23.6 to 23.9 CPU minutes. At ff the transistors and the model now agree within 2.4 ps over the ten cycles. At tt
and ss the transistors fall faster than the model, at tt from the fourth cycle on, by 11.9 ps at tt and 17.0 ps at ss
after ten cycles. At ss about 8 ps of that is the 0.30 MHz start (0.8 ps a cycle), which the transistors read at
the model's lock point between tuning points 0.57 and 0.75 V. The rest is not analysed. Before the change the
wrong-way start hid that difference at ss, where the agreement now reads 10.5 % against 7.8 %, still within 20 %.

Attempts on the bandwidth and peaking rows (limits 1.4 to 2.6 MHz and 1.5 dB), from the model on the parameters that
the ``model`` bench measured at tt and ff before the whole run. Each row is read at the worst of ten points: the lock
point and nine across the reach over which the chosen band may have to lock (half a band step, one count, half the
spread and 14 MHz of drift either side of its frequency at vdd/2, before the search aimed at a ratio of 24 again
with the whole spread below).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Bandwidth, peaking
   * - 1
     - a fixed Icp of 180 uA (first loop, continuous calculation at the lock point only)
     - 1.90, 1.52 and 1.22 MHz at tt, ss and ff
   * - 2
     - the pump code set by the gain count at 0.7 vdd, as the logic will do it
     - 1.00 MHz and 1.40 dB at tt, 0.81 MHz and 1.94 dB at ff, at the low end of the window
   * - 3
     - the best of the four codes at each point of the reach, which no count can beat
     - 1.51 to 2.22 MHz and 1.07 dB at tt, 1.18 to 2.17 MHz and 1.48 dB at ff

Without the 14 MHz of drift the reach gives 1.40 to 2.22 MHz at tt and 1.41 to 2.56 MHz at ff. The band's slope falls
from about 170 MHz/V in the middle of the window to 63 to 91 MHz/V at its ends, by a factor the pump code cannot
follow, so the rows need a flatter varactor curve or a reach that ends further inside the window (finer bands). The
``drift`` bench, which calibrates at one end of the temperature range and locks at the other, reads 2.07 to 2.4 MHz and
0.81 to 0.87 dB at the lock points that a swing of 165 C actually reaches.

Attempts on the amplitude loop's ringing in bands 0 to 3 at ff (``amplitude_steady``), from hand runs of the amploop
method at band 0 and vctrl 0.9 V at ff and from ``signoff sim`` runs of amploop and bank. The envelope gain there is
-6.14 V/V against -1.20 V/V at ss in band 8, so with 13 MHz at ss the ff crossover lands near 60 MHz. The detector's
pole near 200 MHz (10 uA discharge) adds most of the lag there, and the transient rings with each peak 0.45 times the
one before.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure
   * - Centre tap 200 Ohm and 12.5 pF
     - Sustained ringing, 29 % peak to peak in the last 20 ns
   * - Detector discharge 20 uA
     - Settles in 13.0 ns, swing 13 % higher
   * - 20 uA with the replica divider retuned (XR1 101.4u, XR2 14u)
     - Settles in 7.8 ns. bank at ff gives 0 unsettled holds, settle 61.8 ns and stress 1.764 V. amploop gives
       38.33 MHz and 82.0 degrees at ff but 9.08 MHz at ss, under the 13 MHz row, so it is not in the design.

The next attempt keeps 20 uA and shrinks the centre-tap capacitor to about 9.5 pF with the zero kept near 28 MHz.

Control logic
-------------

``pll_ctrl`` was written against the rules of the control-logic page and checked in the cocotb bench that closes its
loops around the model, on the corners that the model bench measured (``tests/cases/corners``). These failures came up
on the way, each in that bench.

The count windows of the logic take three more cycles each than the plan, because a count read on clk_ref is the one
sampled three edges before. The pump code takes one more edge, and the flags reach the lock detector three edges after
their reference edge. The model now follows the logic edge for edge, so its lock time rises by 19 cycles to 47.69,
47.23 and 47.56 us at tt, ss and ff (model on the saved corners). The cold-start cases find the RTL's lock at exactly
the model's cycle.

A timing estimate of the first RTL failed by far. It was mapped by Yosys and ABC onto the kit's slow Liberty
(1.08 V, 125 C) and timed in OpenSTA with ideal clocks at 8 and 6.3 ns, a 5 % derate and no sizing or buffering. The
gain count's path ran from the Gray decoder through the count's difference and four products of the pump-code rule
to ``icp`` in 15.1 ns against 7.8, and the triangle's quotient, an 11-bit remainder add chained into a 21-bit add,
missed 6.3 ns by 1.9 ns. The Gray decoder now ends in a register, the pump code is chosen by three thresholds on the
difference, taken from the same rule, in an edge of its own, and the triangle keeps its remainder a position ahead and
adds the quotient's upper ten bits a cycle after the lower eleven. The same estimate then gives 0.85 ns of slack on
clk_div, in ``mash111``, and more on clk_ref, apart from the reset nets, which the flow buffers. It is an estimate
before placement, and the flow's slack rows decide.

The lock detector first let its rule of four flags in 64 cycles restart the clean run as well as clear ``locked``. After
the loop's first flags it then waited until the 64-cycle window had emptied, and at tt and ff it locked 60 cycles
after the model, whose clean run starts at the last flag. The rule now clears only ``locked``.

After a stopped reference came back with auto relock set, the sequencer started the search while ``ref_lost`` was
still crossing, and the search took it for a reference lost during calibration and ended in FAILED. The sequencer now
starts the search only once ``ref_lost`` has cleared.

The plant's counts first read one above the model's in two of the four trials at ff. The edge that it puts just before
each count's opening was planned after the previous falling edge, and when the opening fell in the high half of a
cycle the edge came after it. It is now planned on the rising edge, with a window a flag's time longer.

The logic fault (``tests/faults/logic_threshold_sign.patch``) sets the threshold at the target plus half a step. It
failed seven of the bench's twelve closed-loop cases, the three cold starts among them. On the repaired logic below it
fails eleven of eighteen (the pll_ctrl cases on a copy of ``rtl/`` with the patch applied, 104 s): the three cold
starts, ``bands_shifted_across_a_step``, ``loss_of_lock_and_relock``, ``reference_stopped``, ``divider_stopped``,
``spread_and_start_in_one_write``, ``start_after_spread``, ``depth_after_recalibration`` and
``locked_falls_with_a_start``.

Repairs from the review of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review of the logic found seven faults, R-18 to R-24, and four of them as cocotb cases on a copy of 94c765e. Each
is now a case of the logic bench or a check of the netlist, and each failed on the logic of 94c765e as quoted below
(the new cases run on the old RTL through ``tb/runner.py``'s RTL folder).

A spread and a start written together ran the triangle through the band search (R-18). The request was high for one
reference cycle, RELOCK read the synchronised busy flag two edges later, before the request had crossed, and the
search started. The down-spread raised the counts, and with the bands moved so that band 6 counts 1,016 the search
kept band 6 where the model keeps band 5. The sequencer now counts the cycles since it last saw its registered request
or the synchronised busy flag high, and spread is quiet once both have been low for 16 cycles. A request's round trip
takes at most six reference cycles at the slowest clk_div the divider can give, 85 MHz (band 15 at ss, 2.65 GHz, over
a ratio of 31): two clk_div edges to reach the busy flip-flop and three reference edges back. RELOCK starts the search
only while spread is quiet and ``ref_lost`` has cleared. On the old RTL ``spread_and_start_in_one_write`` failed with
"hold and spread_en both high on 4,027 reference cycles, the first 28 after the write; RTL band 6, pump code 3, model
band 5, pump code 1", and ``start_after_spread`` failed for a start taken two cycles after spread with the same
message, while starts three to six cycles after passed there. In lock the bench's clk_div edges fall within
picoseconds of the reference's, so this run saw the window two cycles wide, narrower than the review's five. On the
new RTL the request crossed each time, the triangle ran its period and the search began 4,049 cycles after the write.

``spread_request`` and the triangle's ``busy`` were decodes of binary state that fed synchronisers, so a passing
state code could send a pulse across (R-19). Each is now a flip-flop of its own clock, ``sequencer.spread_request`` on
clk_ref and ``triangle.busy`` on clk_div, high from the edge that sees the request until ``spread_en`` has fallen at
the top. The new ``tests/test_rtl_crossings.py`` reads the netlist that Yosys makes (``read_slang``, ``proc``,
``flatten``, ``opt_clean``) and fails when the first stage of a synchroniser, every ``sync_bit`` and ``gray_meta``,
is fed by anything but a flip-flop of the sending clock (only ``late`` and ``early`` may come from inputs), or when any
other flip-flop reads a flip-flop of the other clock, apart from ``depth_applied`` into the triangle. On the old RTL
it reports three crossings: ``spread_busy_crossing.meta`` through logic from ``triangle.spread_en`` and
``triangle.state``, ``spread_request_crossing.meta`` through logic from ``registers.spread`` and ``sequencer.state``,
and ``registers.prdata`` reading ``reference_watch.ref_lost`` on clk_div. On the new RTL it reports none, with seven
first stages found.

A DEPTH written with spread on was not taken at the switch-on after a recalibration (R-20): the register block waited
for eight quiet cycles of the CTRL bit, which stays 1 through RELOCK, CALIBRATE and LOCKING. ``depth_applied`` now
follows DEPTH while spread is quiet, as the sequencer counts it. It moves at the latest on the edge that raises a
request, and clk_div reads it two of its own edges after the request's synchroniser has caught it. On the old RTL
``depth_after_recalibration`` failed with "triangle step 1006 after the recalibration, DEPTH 3932 gives 503". On the
new RTL the step is 503 and p equals the model's divider at that depth (``divider.triangle_frac`` with its depth)
over 4,173 cycles.

A divider dead at the first calibration edge left FAILED with vctrl held (R-21): the sequencer dropped its own hold
only once the search was busy, and a clock fault on the first CALIBRATE edge came before that. The search's abort was
also a registered pulse, so the search's hold fell an edge after ``cal_fail`` rose. The clock-fault branches of
CALIBRATE and RELOCK now clear the sequencer's hold, and the abort is the clock fault itself, taken by the search
before a start on the same edge, so ``hold`` is low from the edge that raises ``cal_fail``. On the old RTL
``divider_never_starts`` failed with "vctrl held as cal_fail rises". On the new RTL ``cal_fail`` rises 125 cycles
after ``en`` with ``hold`` low from that edge on.

``locked`` stayed high for two cycles with ``hold`` high after a start in lock (R-22): the lock detector cleared it
only through its armed signal, three edges behind ``arm``. Disarming now clears ``locked`` on the edge that sees it,
the edge after the sequencer leaves RUN and before the search raises ``hold``, while arming still waits the three edges
of the flags, so no lock time moves. On the old RTL ``locked_falls_with_a_start`` failed with "locked and hold both
high on 2 reference cycles, the first 5 after the write". On the new RTL ``locked`` falls 4 cycles after the write
begins and ``hold`` rises at 5.

STATUS read ``locked``, ``cal_done`` and ``cal_fail`` gated by ``ref_lost``, a clk_div flip-flop, with no
synchroniser (R-23). The register block now reads them gated by ``ref_lost_sync``. The outputs to the analog part keep
the fast gating by the clk_div flip-flop, since a stopped reference freezes every clk_ref flip-flop. The crossing test
above covers it, and the control-logic page's crossings table now names each crossing's source flip-flop.

A search that kept no trial bit counted band 0 as well, and ``hold`` fell 6,704 reference cycles (53.6 us) after
``en``, over the 50 us lock time (R-24). Band 0 now gets no count of its own. Band 1, the last trial, stays for the
gain count, since its count at vdd/2 is already known, and band 0 is set on the edge that ``hold`` and ``shift`` fall,
so every path of the search releases vctrl 5,645 cycles after ``en``. The model's bands share one slope, so band 1's
gain is band 0's there. On silicon the gain at a fixed varactor goes as the cube of the frequency, about 3 % more in
band 0 for the 1.06 % step of the model's tt bands, well inside the 20 to 33 % between pump codes. A band 0 too slow
for the target is caught by the 2,048-cycle lock wait, ``cal_fail`` 7,694 cycles after ``en`` with vctrl released.
``model/calibration.py`` does the same (``gain_band`` names the band of the gain counts), and ``model/startup.py``
now says whether the chosen band reaches the target, gives the lock wait (``closed_cycles``, ``fail_cycles``) and
raises when no lock comes. The normal path is unchanged: the model gives 47.688, 47.232 and 47.560 us at tt, ss and
ff on the saved corners, and the cold-start cases lock at its cycles (5,961, 5,904 and 5,945). On the old RTL
``target_in_band_0`` failed with "lock not seen within 6104 reference cycles" (the model's 5,904 plus 200), and
``search_too_slow`` with "cal_fail after 5421 cycles, model 7694". On the new RTL the band-0 case locks at 5,904
cycles, 47.23 us, as the model, and both impossible cases end in ``cal_fail`` at the model's cycle (7,694 and
4,362).

The plant stepped its loop once too often when a held divider edge fell within a flag's time after ``hold`` fell,
because the loop was created during that edge's wait. The case with the target in band 0 then missed the loop's first
edge, its PFD ran a cycle ahead and ``late`` stayed high. The plant now steps the loop only for edges that it tracked
from their start.

Bench times
-----------

The whole ``.ci/run`` of 2acff7d took 104 minutes in CI and that of 45df892 90 minutes, both over the 60-minute aim.
On this machine the whole run of 7a8bb69 in a clean clone failed its specification check after 7,207 s, because
the bank bench had not finished within its 60 minutes at tt and ff. Its three sweep runs at each corner took 50 to 57
minutes of wall time beside the model and spur benches, some 20 ngspice processes on 8 cores, and the lock run came
after them. The bank's time-out is now 90 minutes, like the loop's. Every other row of that run printed its
figures. The model benches ended 51 to 59 minutes after the start and the loop benches started then and took 55 to
61 minutes (56 to 63 CPU minutes as they print), the drift bench 45 CPU minutes, the vconoise bench 12.6, the spur
bench 5.3 to 5.7 a run and 55 over its ten samples, and the amplitude loop bench 8 to 9.4 a corner. The planted bank fault then reran the bank bench at three corners in 2,073 s, and failed as well, since bank_low had no value without the fault. The whole ``.ci/run`` took 156 minutes.

Each bench folder now lists the CPU minutes of its ngspice runs in ``cpu.txt``. These single runs at tt came from
``signoff sim`` with at most five other ngspice processes on the machine. Under a whole run, with 15 or more, the same
runs take two to three times the CPU time.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU minutes
   * - One band of the search, oscillator with its loads
     - 80 to 120 ns
     - 1.1 to 1.5
   * - Tuning run of the chosen band, six points
     - 575 ns
     - 7.3
   * - Frozen-gain run
     - 110 ns
     - 2.0
   * - Pump runs (currents, reset pulse, offset)
     - 
     - 1.5
   * - Oscillator noise (pre-run, kicks, held bias points)
     - 
     - 6.0
   * - ``spur`` bench, whole
     - 181 ns of oscillator and four pump runs
     - 3.3
   * - ``model`` bench, whole
     - 
     - 22.6
   * - Pre-run of the closed loop, whole PLL
     - 60 ns
     - 4.0
   * - Closed loop, whole PLL, 64 reference cycles
     - 530 ns
     - about 38, from a 15 ns run at 85.6 s
   * - ``bank`` sweep runs, five points a band (aafd615)
     - 1.82 to 1.99 us each
     - 22.1, 22.5 and 25.1
   * - ``bank`` lock run
     - 440 ns
     - 5.1

The bank rows come from ``signoff sim`` of the bank bench at tt on the schematic, 30 minutes of wall time. The whole
run of 7a8bb69 took 26.3 to 28.8 CPU minutes for the same sweeps, so the load adds 15 to 20 % to them.

A trial with three points a band (0.3, 0.6 and 0.9 V) cut the sweeps to 14.9 to 16.7 CPU minutes at tt and left
f_low, f_high, overlap, stress, settling and the vctrl load within 0.2 % (working tree, ``signoff sim`` at tt). But
the parabola's slope at 0.6 V is then the window's mean slope, and at the window ends it read 47 to 71 % above the
five-point figure, which is the failure of R-5. The bank keeps five points.

The closed loop is the longest chain. A time step of the whole PLL costs 6.4 ms of Newton iterations against 2.3 ms for
the oscillator with its loads, at about 3.7 iterations a step, and the step stays near 7 ps in both: a band run with
its maximum step raised from 6.7 to 10 and 13.4 ps took 263 and 270 s against 279 s, with median steps of 7.2 and
7.0 ps. The sparse solver and KLU differ by under 10 %. signoff starts runs in the order of the rows, so the loop
bench starts only after the bank, model and spur runs, the ten mismatch samples included, and the planted bank fault
reruns the bank bench at three corners after everything else.

Cuts made here, each checked at tt:

- The oscillator runs of ``benches/blocks`` load ck with the MMD's first two cells, as the bank and noise runs do.
  In band 8 the whole MMD took 255 s against 182 s and moved the frequency by under 0.1 MHz. The model bench at tt
  printed the same figures as before to four digits, and the spur bench's gain moved from 223.00 to 223.16 MHz/V.
- The model bench runs the frozen run, the pump runs, the oscillator noise and the edge floors side by side, and the
  loop bench the frozen run, the pump runs and the closed loop's pre-run.
- The loop bench skips the chosen band's neighbours, which only the model's band step uses.

These did not reach the aim. The loop bench now uses the two runs that the specification allows in place of a closed
loop that takes over 30 minutes a corner (Closed loop above). At tt the settling run takes 3.9 CPU minutes for 128
cycles at a 100 ps maximum step, and 7 to 7.5 at ss and ff at the 20 ps step it now has. The transistor run takes 6.0
for ten cycles after its 4.0-minute pre-run. The whole bench took 34.6 CPU minutes at tt, 27 minutes of wall time,
against 56 to 63 CPU minutes a corner before. Its longest chain is now the band search (four runs of 1.4 to 2.0),
the tuning run (10.0), the pre-run and the ten cycles. The bank fault no longer reruns the bank bench (Closed loop
above).

The whole ``.ci/run`` of 1bdabb4 in a clean clone on this machine took 98 minutes and ended in SIGNOFF OPEN. Its
specification phase took 5,762 s and its fault 4 s. The benches' ngspice runs took 719 CPU minutes in all, so on 8
cores the run cannot end much before 90 minutes, whatever the order. The loop benches started 51 minutes in, after
the bank, model and spur runs, and ended within 45 minutes. The hold benches came last.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes, all corners and samples
   * - ``bank``
     - 270
   * - ``loop``
     - 122 (39 to 42 a corner)
   * - ``model``
     - 98
   * - ``spur``, three corners and ten samples
     - 70
   * - ``mmd``
     - 49
   * - ``drift``
     - 39
   * - ``hold``
     - 33
   * - ``amploop``
     - 22
   * - ``vconoise``
     - 11
   * - ``lockflag``
     - 5

The 60-minute aim needs about a third less CPU time. The bank bench is the largest part, and its vctrl holds, set by
the ringing at ff, are half of it. The oscillator's band and tuning runs, which the model, loop and drift benches each
make for themselves, come next.

Three cuts followed, each checked with ``signoff sim`` at one corner against the same bench in the whole run of
1bdabb4.

.. list-table::
   :header-rows: 1

   * - Cut
     - Check
     - CPU time
   * - The oscillator runs of ``bank``, ``amploop`` and ``benches/blocks`` load ck with 21 fF and ckb with 9 fF in
       place of the MMD's first cell and div2. These are the charges the two cells drew a cycle over the 1.2 V swing in
       band 8 at tt, 25 fC and 11.4 fC, and vco_buf's two inverters keep the loads off the tank. The bank's lock run
       keeps the cells, and the bench prints its frequency at the lock point that the sweeps' curve gives, as
       ``lock_offset_mhz`` from 3.0 GHz.
     - A band 8 run of ``benches/blocks`` read 2.971613 GHz against 2.971612 GHz with the cells. ``bank`` at tt read
       the same f_low, f_high and overlap, stress 1.5528 V against 1.5517 V, settling 81.5 ns against 82.2 ns and a
       lock offset of 0.04 MHz. ``model`` at tt printed its five rows as before to three digits, ``spur`` at tt the
       same spur and a gain of 223.83 against 223.16 MHz/V, ``vconoise`` at tt -112.16 dBc/Hz as before,
       ``amploop`` at ss the same five figures, and ``loop`` at tt lock 6.1 ps, start 156.7 ps, agreement 10.7 % and
       correction 25.1 ps against 6.1 ps, 156.6 ps, 10.8 % and 24.9 ps.
     - A band run took 55 % less, a bank sweep 36 % less at the same number of time points.
   * - ``mmd`` caps its time step at 20 ps in place of 6 ps. The divider's edges set the step.
     - p switched 4 and 11 at tt gave no wrong period and a shortest pulse of 292.3 ps against 292.7 ps by hand, and
       ``mmd`` at ss gave no wrong period and 277.2 ps against 277.7 ps.
     - 301 s against about 520 s for the p4_11 run.
   * - Every ngspice run of the tree waits for one of as many slots as the machine has cores, first come first
       served (``measure/ngspice.py``).
     - 60 ns of the bank's oscillator took 12.8 CPU seconds alone, 17.3 s each with eight at once and 23.0 s each
       with sixteen at once. The whole run of 1bdabb4 had 15 to 20 at once.
     - About a quarter less for the same runs.

Three more were tried and not taken.

- A larger cap on the hold bench's step. The PFD's edges set the step there, and 400 ns at tt took 5,606 time points
  and 146 s at a 400 ps cap against 6,207 and 156 s at 100 ps, by hand on a quiet machine.
- Shorter vctrl holds in the bank. At 35 ns in place of 45 ns the frequency read up to 0.3 MHz at tt and 0.5 MHz at ss
  from its value at 45 ns (sweeps of the whole run of 1bdabb4), and at ff four holds settle 35.2 to 35.7 ns after
  their step (Oscillator core and bank above).
- A 40 ps cap on the loop bench's settling run, against 20 ps. It took half the time, but from the same decks at tt,
  ss and ff the lock error read 4.7, 18.2 and 18.5 ps against 6.1, 15.7 and 7.4 ps, and at ff the last 8 cycles
  spread 3.3 ps, over the bench's 2 ps.

The whole ``.ci/run`` of 6b12baa, with the three cuts, took 66 minutes in a clean clone on this machine and ended in
SIGNOFF OPEN. Its specification phase took 3,875 s and its fault 8 s, and the benches' ngspice runs took 455 CPU
minutes against 719.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes, all corners and samples
   * - ``bank``
     - 149
   * - ``loop``
     - 102 (34 a corner, the settling run 11 to 12 of it)
   * - ``model``
     - 46
   * - ``spur``, three corners and ten samples
     - 45
   * - ``hold``
     - 42 (14 a corner)
   * - ``mmd``
     - 28
   * - ``drift``
     - 19
   * - ``amploop``
     - 13
   * - ``vconoise``
     - 6
   * - ``lockflag``
     - 6

With at most eight runs at once, 455 CPU minutes need 57 minutes on 8 cores. The loop benches, the longest chain of
runs, started 31 to 32 minutes in, after the model benches, which had waited behind the bank's nine sweeps, and the hold
bench at ff started last and ended the run. Two changes followed. Runs queue by class, and the loop, model, drift and
hold benches put theirs in the first class, so the bank's sweeps and the spur samples fill the cores around their
chains. The bank sweeps in two runs of 2.64 and 2.52 us again, which drops one start from enable and one repeated
band, 8.5 % of its simulated time. The hold row comes right after the drift rows, so signoff starts the hold bench
before the amplitude loop, mmd and lockflag benches. At tt the two sweeps read the same figures as the three, overlap
123.2 % against 123.3 % and settling 81.9 ns against 81.5 ns (``signoff sim``).

The whole ``.ci/run`` of 0050851 took 55 minutes in a clean clone on this machine and ended in SIGNOFF OPEN. Its
specification phase took 3,200 s and its fault 4 s, and the benches' ngspice runs took 395 CPU minutes. The bank's six
sweeps, which started first, held six of the eight slots for 17 to 22 minutes, so the loop benches began 27 to 29
minutes in. The mmd benches, whose two runs go one after the other, ended the run three minutes after the last loop
bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes, all corners and samples
   * - ``bank``
     - 128
   * - ``loop``
     - 88
   * - ``model``
     - 43
   * - ``spur``, three corners and ten samples
     - 41
   * - ``hold``
     - 37
   * - ``mmd``
     - 20
   * - ``drift``
     - 18
   * - ``amploop``
     - 9
   * - ``vconoise``
     - 6
   * - ``lockflag``
     - 4

The whole ``.ci/run`` of c09d0f2 took 81 minutes in a clean clone on this machine, three amploop runs of the
crossings sharing it for the first 6 minutes. Its tests took 2 minutes, its specification phase 4,059 s and its
faults 716 s, both caught. The new pump fault reruns the model bench at three corners, and the new ``divdrive``
bench adds 18 CPU minutes. The loop benches started about 32 minutes in, after the bank, model and spur benches, and
ended at 63 minutes; ``mmd``, ``divdrive`` and ``lockflag`` followed them. The run is over the 60-minute aim and is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes, all corners and samples
   * - ``bank``
     - 157
   * - ``loop``
     - 111
   * - ``model``
     - 55
   * - ``spur``, three corners and ten samples
     - 44
   * - ``hold``
     - 39
   * - ``mmd``
     - 26
   * - ``divdrive``
     - 18
   * - ``amploop``
     - 15
   * - ``vconoise``
     - 7
   * - ``drift``
     - 35
   * - ``lockflag``
     - 5

The benches' ngspice runs took 512 CPU minutes, against 395 in the whole run of 0050851.

The whole ``.ci/run`` of 292949b, with the search aimed at a ratio of 24 again, took 45 minutes in a clean clone with an
empty HOME, on another machine with 8 cores: 1 minute for the tests, 2,108 s for the specification and 509 s for the
two faults, both caught. It ended in SIGNOFF OPEN. Every bench's figures matched those of c09d0f2 but the model's
reach, bandwidth and peaking and the drift bench's, and its ngspice runs took 266 CPU minutes against 512. The ratio is
close to 2 for every bench, so the machine of c09d0f2 was the slower one, and eight copies of one band run at once took
22.4 CPU seconds each against 21.2 s alone on that of 292949b. The bank benches ended 16 minutes in, and the loop
benches, which started then, before the specification phase ended at 35 minutes. Under the pump fault the model bench
read jitter of 1.326, 1.855 and 1.034 ps at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes, whole run of 292949b
     - Whole run of c09d0f2
   * - ``bank``
     - 83
     - 157
   * - ``loop``
     - 60
     - 111
   * - ``model``
     - 29
     - 55
   * - ``spur``, three corners and ten samples
     - 23
     - 44
   * - ``hold``
     - 20
     - 39
   * - ``mmd``
     - 14
     - 26
   * - ``drift``
     - 13
     - 35
   * - ``divdrive``
     - 9
     - 18
   * - ``amploop``
     - 8
     - 15
   * - ``vconoise``
     - 4
     - 7
   * - ``lockflag``
     - 2
     - 5

A store of ngspice runs keyed by what each simulates was tried, so that the loop bench and the pump fault would read
back the model bench's band, tuning and frozen runs. It cut the model bench under the fault at ss to 54 s, with the
same jitter, but a bench's figures must come from its own runs at its corner, so it was dropped.

The whole ``.ci/run`` of 5ab41f7, with the logic and its fault, took 46 minutes in a clean clone on this machine and
ended in SIGNOFF OPEN: the tests 146 s, the specification 1,785 s and the three faults 813 s. The logic bench ran its
23 cases in about 90 s on one core, and its fault in 86 s. With three faults signoff ran each on two jobs, so the pump
fault's three model corners took 13.5 minutes against 8.5 in the whole run of 292949b. The saved corners of the logic
bench equal the model bench's parameters of this run.
The whole run of e18dc73, after a change of RTL comments, an unused output of ``lock_detect`` and the logic fault's
patch made against the band search as it stands, took 45 minutes with the same figures and the same verdict.

The whole ``.ci/run`` of e943973, with the buffer of the third attempt (Wire loads of the buffer), was stopped in its
fault phase. Its specification phase took 2,360 s and failed on the envelope's settling at ff, 112.3 ns, and with the
tests' 274 s before it and the faults' 13.5 minutes after it the run would have taken about 59 minutes. The tests now
run beside the sign-off in ``.ci/run``, since the first benches hold every ngspice slot for some 18 minutes and the
tests take one core.

The whole ``.ci/run`` of 2ea0789 took 48 minutes (2,859 s) in a clean clone with an empty HOME on this machine and
ended in SIGNOFF OPEN. Its specification phase took 2,049 s, the tests 725 s beside it, and the faults 808 s, all
three caught: the bank fault by the weight check, the logic fault by 11 failed cases and the pump fault by jitter of
1.857 ps at ss. The loop benches started 18 minutes in, after the bank and spur samples, and took 16 to 18 minutes, 19
to 21 CPU minutes each with the longer pre-run of the transistor run. The amplitude loop bench took 4.4 to 4.7 CPU
minutes a corner for its three bands. The model bench's parameters equal those that ``tests/cases/corners`` holds.

Crossings of the ranges
-----------------------

Each block's shortest bench ran once at the crossings of the specification's ranges, outside CI, from
``signoff/crossings.toml`` (``make crossings``), on the blocks of this commit's working tree with the final
``vco_buf``. The corners are ss at -40 C and 1.14 V with passives wcs (ss_cold), ff at 125 C and 1.14 V with bcs
(ff_hot), ff at -40 C and 1.26 V with wcs (ff_wcs) and ss at 125 C and 1.14 V with bcs (ss_bcs). Every figure is from
``signoff sim`` on the schematic. The loop, model and drift benches, the bank's sweeps and the spur's mismatch
samples did not run there.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit of its row)
     - ss_cold
     - ff_hot
     - ff_wcs
     - ss_bcs
   * - ``amploop`` crossover, MHz (at least 13)
     - 17.77
     - 34.69
     - 23.40
     - 30.58
   * - ``amploop`` margin, degrees (at least 45)
     - 94.7
     - 77.1
     - 94.3
     - 81.1
   * - ``hold`` drift, mV (at most 17)
     - 0.240
     - 0.351
     - 0.032
     - 0.313
   * - ``lockflag`` flags wrong (0)
     - 0
     - 0
     - 0
     - 0
   * - ``mmd`` ratio errors (0)
     - 0
     - 0
     - 0
     - 0
   * - ``divdrive`` divider errors of 210 periods (0)
     - 0
     - 0
     - 0
     - 0
   * - ``divdrive`` ck, lowest top and highest bottom, V
     - 1.018, 0.037
     - 1.158, -0.013
     - 1.302, -0.025
     - 1.095, 0.048
   * - ``spur`` at nominal, dBc (at most -42)
     - -92.24
     - -90.66
     - -98.54
     - -84.44
   * - ``bank_ends`` band 15 at 0.3 V, GHz (at most 2.925)
     - 2.6882
     - 2.8242
     - 2.6737
     - 2.8441
   * - ``bank_ends`` band 0 at 0.9 V, GHz (at least 3.075)
     - 3.2440
     - 3.3455
     - 3.2277
     - 3.3732
   * - ``bank_ends`` settled differential swing at those two points, V
     - 0.858, 0.936
     - 1.226, 1.489
     - 1.085, 1.190
     - 1.078, 1.222

Every block works at the four crossings and every figure meets its row's limit. ss_bcs has the least room at the
bank's low end (band 15 at 0.3 V is 81 MHz under 2.925 GHz) and the highest spur. ss_cold has the smallest swing,
which sets the drive of ``divdrive``. ``mmd`` starts its transient from ``uic``, since the TSPC cells have no DC
solution of their own and at ss_cold no operating point was found. hold and lockflag ran before the last change of
``vco_buf``, which is in neither bench.

Closing the loop one block at a time
------------------------------------

The first loop was closed at tt from one set of presets, first with every block behavioural and then with one more
block on transistors at each step. The table is the record of that closure, from hand runs of decks on the first-cut
blocks. Those decks and their behavioural stand-ins were removed once the blocks were repaired, since their presets no
longer matched the loop.

.. list-table::
   :header-rows: 1

   * - Deck
     - On transistors
     - Start error
     - Largest error, last 8 cycles
     - CPU
   * - step0_behavioural
     - filter only
     - 147.5 ps
     - 13.6 ps
     - 0.5 min
   * - step1_pfd
     - PFD
     - 147.5 ps
     - 16.1 ps
     - 5.4 min
   * - step2_mmd
     - PFD, divider
     - 155.1 ps
     - 18.2 ps
     - 11.2 min
   * - step3_cp
     - PFD, divider, pump
     - 155.1 ps
     - 15.3 ps
     - 12.3 min
   * - step4_output
     - PFD, divider, pump, div2, CML buffer, bias
     - 155.0 ps
     - 15.4 ps
     - 14.3 min

The last step, with the oscillator on transistors too, is the ``loop`` bench itself (18.3 ps at tt in the whole run).

Drawn core
----------

``layout/vco_core.py`` draws ``vco_core`` with the kit's PCells, one half drawn and mirrored about the differential
axis. The coil ports (vdd, s_p, g_p, g_n, s_n, vbias) sit on TopMetal2 along the top edge. Each side's pair is five
100 um PMOS pieces in one NWell tied to its source, inside a substrate ring, just under its gate port. C1, CB, C2,
RD and the varactors sit beside the pair, and the bank's switches sit next to the axis with their capacitors outside.
The slow networks, the CG capacitors and the centre tap's four 3.5 pF MIM (the kit's cmim stops at 8 pF and MIM.g at
5625 um2, so XCT is four devices in the schematic too) fill the lower part. The cell is 202.7 x 208.6 um,
``vco_core.area_um2`` 42273, with 1114.6 fF of wiring (``signoff run signoff/vco_core.toml --only drc,lvs,pex`` on
the working tree, DRC 0, LVS 71 devices and 12 ports matched).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - DRC TM1.b at (±65, -38).
     - A TopMetal1 pad 1.48 um from CB's top plate.
     - The pad moved 0.6 um down.
   * - The core bench on Magic's netlist did not finish in 40 minutes at tt.
     - Magic lists each gate finger as a device, 526 MOS against 22.
     - ``layout/merge_fingers.py`` merges parallel fingers into ng with their junctions summed and keeps every
       capacitor; both configurations simulate that netlist through their ``extracted`` key. The two netlists differ
       by 3 to 5 % in frequency (below), which stays open as a ``tool:`` row.

Capacitance on the tank nets, summed from Magic's netlist: g 94 fF (56 fF of it to x), x 203 fF (128 fF to vss),
s 42 fF. The schematic's estimate was 10 fF on g and on x.

Band ends at tt from ``bank.py ends`` run by hand on each netlist, with the header of the bank run below:

.. list-table::
   :header-rows: 1

   * - Netlist of the core
     - Band 15 at 0.3 V (GHz)
     - Band 0 at 0.9 V (GHz)
     - CPU minutes
   * - schematic, no wire loads (core bench)
     - 2.768
     - 3.323
     -
   * - fingers merged
     - 2.825
     - 3.376
     - 1.5
   * - Magic's, every finger a device
     - 2.740
     - 3.208
     - 14.5
   * - plain MOS fingers, varactors merged
     - 2.750
     - 3.213
     - 6.6
   * - varactor fingers, plain MOS merged
     - 2.815
     - 3.372
     - 8.2

Shift of each figure from the schematic (whole run of 2ea0789) to the extracted core with merged fingers (signoff
sim of bank, loop, model and core on the working tree, one corner a run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bank f_low (GHz)
     - 2.757 to 2.825
     - 2.670 to 2.731
     - 2.847 to 2.923
   * - bank f_high (GHz)
     - 3.302 to 3.376
     - 3.220 to 3.287
     - 3.380 to 3.462
   * - bank overlap (%)
     - 123.3 to 79.1
     - 78.8 to 42.2
     - 159.7 to 109.2
   * - core overlap (%)
     - 79.1
     - 42.9
     - 108.1
   * - stress (V)
     - 1.549 to 1.620
     - 1.433 to 1.412
     - 1.789 to 1.907
   * - settling (ns)
     - 81.8 to 78.5
     - 93.7 to 86.9
     - 97.4 to 147.3, unmet
   * - unsettled holds
     - 0 to 0
     - 0 to 0
     - 10 to 17
   * - lock_corners (ps)
     - 6.0 to 11.4
     - 15.7 to 17.7
     - 7.4 to 11.7
   * - lock time (us, model)
     - 47.69 to 47.50
     - 47.23 to 47.66
     - 47.56 to 47.23
   * - bandwidth (MHz, model)
     - 0.997 to 1.102
     - 2.697 to 0.578
     - 0.823 to 0.789
   * - peaking (dB, model)
     - 1.41 to 1.31
     - 0.96 to 1.79
     - 1.92 to 1.97
   * - reach margin (MHz, model)
     - -10.79 to -16.64
     - -13.82 to -21.64
     - -7.41 to -14.38

The layout's capacitance on x and between g and x dilutes the varactors, so Kvco at the lock point fell by about a
fifth, and the bands rose some 60 MHz, so at ff band 15 at 0.3 V is 1.8 MHz inside its limit. The rise has
not been traced to its parts. Settling at ff is new and
unmet, with the ringing of the amplitude loop that was already open there.

Drawn core in the whole run
---------------------------

The project's CI ran the whole ``.ci/run`` on a34599c, the first on the drawn core, and it failed after 70 minutes on
its machine. Its printed output, read in part, gives the failures below. The drawn core's own sign-off is not in that
part. ``signoff run signoff/vco_core.toml`` whole on the working tree then passed (DRC, LVS, PEX, the core bench at
tt, ss and ff, and the layout fault caught by LVS).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``ref_spur_mismatch``: sample 7 at tt gave no figure, with -0.279 fC a cycle left at the lag of zero charge.
     - The lag comes from two runs of three cycles, and the long run of eight moved it beyond the 1.5 ps tolerance.
       The net charge of sample 7 changes 0.32 fC a ps over the long run against 0.14 over the short ones.
     - The bench refines the lag on the long run, first by the short runs' slope and then by the secant through the
       long runs, three times at most.
   * - ``drift_window`` -0.039 V at tt (0.187 V on the schematic).
     - Below.
     - None yet. Listed in ``signoff/pending`` with R-14.
   * - ``amplitude_crossover`` and ``amplitude_margin`` gave no figure at ff.
     - The closed run of band 0 holds a limit cycle. Its envelope swings between 0.7 and 2.0 V, about 17 ns a
       period, with vbias between about 0.69 and 0.80 V (``signoff sim`` of amploop at ff on the working tree). On the
       schematic the same run rang down at 0.82 of each peak a period.
     - None yet. Both rows stay open with R-15, and a bench error under a pending row is open too.
   * - The whole run took 70 minutes, where 60 is the budget.
     - The bank sweeps run about 30 % slower on the extracted core, and the core bench adds two runs of about 7 CPU
       minutes at each corner. The loop bench starts only when the earlier commands have ended, the spur bench's ten
       samples among them.
     - See the schedule below.

**Drift window.** Calibrated at -40 °C, the search keeps band 10 and the band locks at 0.939 V at 125 °C, 39 mV
above the window. Calibrated at 125 °C it keeps band 9, which locks at 0.407 V at -40 °C. Each band's frequency at
vdd/2 falls by 53 ppm/°C, as on the schematic, so 26 MHz over the range at 3.0 GHz. The search keeps a band whose
frequency at vdd/2 lies within about half a step, 14.6 MHz, of the target, so each half of the window must tune
41 MHz. Band 9 of the extracted core tunes 30.7 MHz from 0.3 to 0.6 V and 32.0 MHz from 0.6 to 0.9 V at tt. The
curve also flattens at both ends, 87 MHz/V from 0.3 to 0.45 V and 72 MHz/V from 0.84 to 0.9 V against 127 MHz/V from
0.6 to 0.75 V.

Three attempts ran on copies of the extracted netlist, each with the band search and the tuning run of the
oscillator block at tt (``benches/blocks/oscillator.py`` by hand, outside signoff). None was drawn.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Band
     - 0.3 to 0.6 V (MHz)
     - 0.6 to 0.9 V (MHz)
     - Kvco at 3.0 GHz (MHz/V)
   * - extracted, as drawn
     - 9
     - 30.7
     - 32.0
     - 117.4
   * - 1, C2 less the 128 fF that the layout adds from x to vss
     - 10
     - 32.3
     - 34.4
     - 125.5
   * - 2, varactors 1.4 times as wide
     - 9
     - 35.8
     - 38.2
     - 148.0
   * - 3, varactors 2.0 times as wide
     - 8
     - 42.2
     - 46.0
     - 147.9

Varactors 1.25 and 1.7 times as wide gave 34.1 and 36.1 MHz, and 39.8 and 43.1 MHz. Only twice the varactor reaches
41 MHz in both halves, and then barely. The schematic notes that a larger varactor makes the amplitude follow vctrl
faster than the amplitude limit corrects, which is the open loop of R-15, and the flat ends are the slope of R-14. So
the row stays open with R-14, whose repair (a flatter and wider varactor curve with finer bank steps) must meet it.

**Schedule.** The whole ``.ci/run`` of 4d22174 in a clean clone, with the spur runs queued with the long chains (class
0) and the core bench's runs at class 2, which take a core only when no other run waits, took 69 minutes on this
machine. It ended in SIGNOFF OPEN for ``pll`` and SIGNOFF PASS for ``vco_core``, with every fault caught.

.. list-table::
   :header-rows: 1

   * - Part
     - Minutes
     - Note
   * - set-up and ``make layout``
     - 0.2
     -
   * - ``pll`` specification
     - 48.7
     - 368 CPU minutes of ngspice in all, 95 % of the cores. The loop bench started after 21 minutes and ran 18 to 22.
   * - ``pll`` faults
     - 19.7
     - the jitter fault reran the model bench at three corners on two jobs, the third after the first two
   * - ``vco_core``
     - beside them
     - its core bench at tt and ss ran in the first 26 minutes, since its runs found the slots free at the start

The run then changed in three ways. The drawn core's sign-off starts after the tests, so that its runs find the slots
taken and wait for idle cores, mostly while the faults run. After both ends' searches, the drift bench runs the
curves of both kept bands at both ends at once, where it ran the other end's band after each end's own. The jitter
fault is replaced by ``tests/faults/pump_reference_width.patch``, the pump's reference resistor
drawn 1 um wide instead of 2 um, which halves every pump current. It fails ``drift_bandwidth``, the model's bandwidth on
the drift bench's curves, which reruns only the drift bench at tt. Halving the pump currents was once rejected as a
fault because it moved only rows that already failed (R-12), and ``drift_bandwidth`` met its row then as now. With
the patch in a copy of the tree, ``signoff sim`` of the drift bench at tt read 0.948 MHz and 1.48 dB against 1.898 MHz
and 0.95 dB, in 17 minutes on the drift bench as it was before the change above, and 9 minutes after it.

The whole ``.ci/run`` of 97b0eea in a clean clone took 55 minutes: 46.5 for the ``pll`` specification and 8 for its
faults, with the tests beside it for 17.5 and the drawn core's sign-off after them for 37 (its core bench waited for
idle cores). The loop bench started after 18 minutes. It ended in SIGNOFF OPEN for ``pll`` and SIGNOFF PASS for
``vco_core``, every fault caught (``drift_bandwidth`` 0.948 MHz under the pump fault), and gave the figures of
4d22174 but sample 7 of the spur, -91.04 dBc with the lag refined by the secant.


Control logic through the flow
------------------------------

``flow/run.py`` takes ``pll_ctrl`` through the kit's stock OpenROAD-flow-scripts (``flow/config.mk``), reading the
RTL with ``read_slang``. The flow repairs the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners in one
session. The script then loads the routed database with its extracted parasitics once for each corner, with that
corner's Liberty alone, and prints the worse slack of the two. ``flow/constraint.sdc`` gives ``clk_ref`` 8 ns and
``clk_div`` 6.3 ns, a 5 % derate on both edges and 50 ps of uncertainty. Every path between the two clocks is bounded
by 6.3 ns without clock latency and has no hold check, so the Gray count reaches its synchroniser within one divider
period. The APB port has 30 % of the period on each side, and the analog controls must settle within one reference
cycle. The tracks follow the cells' pitch (0.48 µm across, 0.42 µm along the rows), as ``signoff help closing``
advises for this kit, and the fill takes no decap cells.

The divider takes p in a window after each rising edge of ``clk_div``. ``benches/p_window.py`` measures it on the
transistors of ``tspc23`` with the kit's cells at a 3.175 GHz input, where 20 cycles last 6.3 ns. p comes from a kit
flip-flop on fout through a chain of delay cells, every bit flips at each change (11 and 4, then 8 and 7), and each
bound is bisected in six steps on delays read from the waveforms. ``make p_window`` runs it at tt, ss and ff
(``signoff/characterise.toml``, outside CI) and writes ``flow/p_window.tcl``. The flow's session takes the narrower
of the ss and ff windows, and each corner's timing takes its own (ss for slow, ff for fast).

.. list-table::
   :header-rows: 1

   * - Corner
     - p settled by (ns after the edge)
     - p may change from (ns after the edge)
     - Resolution (ps)
     - CPU (min)
   * - tt
     - 1.987
     - -0.174
     - 19 and 17
     - 31.3
   * - ss
     - 2.035
     - -0.251
     - 20 and 16
     - 21.6
   * - ff
     - 1.968
     - -0.118
     - 19 and 25
     - 26.4

The case of 4 and 11 sets both bounds at every corner. All four bits move together. p3, which the last cell takes
about 4.1 ns before fout's next edge, sets the settle bound, and p0, taken at the input edge that raises fout, sets the
hold bound (one probed run of ``mmd`` at tt, outside the bench). The bits were not bisected one by one.

``make flow`` on the tree that adds the flow gave the figures below, one core in one of the machine's slots, in
10.7 minutes. p3 binds setup at the slow corner. Its clock tree puts the flip-flop's clock 0.78 ns after the pin, and
synthesis adds an inverter after that flip-flop, whose reset value is 1, and an output buffer after every bit of p.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Worst setup path
     - Hold slack (ns)
   * - slow, p in the window of ss
     - 0.713
     - p3 to the divider
     - 0.197
   * - fast, p in the window of ff
     - 1.362
     -
     - 0.053

Routing ended with no violation, 65,460 µm² of cells in a die of 445 by 445 µm. The first trials used a stand-in
window (settle 4.0 ns, hold -0.5 ns) to size the floorplan. At 40 % utilisation on four threads the flow took 217 s and
its detailed routing 406 CPU seconds. At 55 % on two threads the routing took 535 CPU seconds, more iterations to
clear the denser Metal2. At 35 % on one thread the whole flow took 9.1 CPU minutes, which the project keeps. In a
whole run the flow holds one ngspice slot, so it adds its CPU minutes to the machine's load and never a process
beyond its cores.

``report_power`` on the routed netlist gives 9.15 mW at the slow corner and 14.1 mW at the fast one with OpenSTA's
default activity and ``clk_div`` at 6.3 ns, 40 % of it in the clock tree. The architecture planned about 1 mW. The
figure has no simulated activity and was not analysed further. With it the IP would still take some 25 mW at tt
against the specification's 40 mW, whose row (``power``) holds the analog blocks.

Failures while building the window's bench, with cause and fix:

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - The first whole run at tt stopped on the bench's own check that a failing delay lies below the last passing
       one (hold of 4 and 11, failed at -0.191 ns, passed at -0.192 ns).
     - The change from 11 to 4 fails later than the change from 4 to 11, and the passing figure mixed the two.
     - The first period after reset is judged too, and each direction's least lag counts apart. The rerun gave the
       same sequence with a consistent bisection.
   * - p moved with no edge of the flip-flop, at 1.2 and 8.1 ns of a hold run.
     - The deck starts from uic, and the chain's kit cells settled from it.
     - Every node of the chain is preset, reset is released after the chain has settled, and the bench fails when
       p moves without the flip-flop.
   * - 21 delay cells in a row delayed rising and falling edges 0.28 ns apart at tt.
     - The cells' two edges differ.
     - An inverter follows each delay cell, so each pair passes both directions alike.

Jitter budget and power by block
--------------------------------

``benches/jitter_budget.py`` splits the model's integrated jitter by source on the model bench's folders of the
whole run of e0baf9f (``doc/jitter_budget.rst``). The pump carries 83 to 86 % of the power at every corner and the
oscillator 11 to 15 %. ss is worst, at 0.86 ps, because its reset pulse is the longest (543 ps). With spread on, the
MASH 1-1-1's quantisation through the loop adds 0.70 to 1.27 ps. The first sampled check of that formula read 10 %
high on the example corner of the model's tests, whose pumps differ by 2 % and fold the modulator's noise into the
band. The check now runs with matched currents, and the script prints the sampled figure at each corner's own
mismatch beside the formula.

Two questions stay open in the noise split. The model scales the pump's whole density by the reset pulse's share of
the cycle, where noise slower than the reference passes with the square of that share, so the pump's lines are upper
bounds (0.81 ps at ss with the flicker scaled once more, by hand). The model bench's oscillator noise at its lock
point reads -111.9 dBc/Hz at 1 MHz from 3 GHz at tt, 7.5 dB above the ``vconoise`` bench's -119.4 dBc/Hz at vdd/2 in
the same run, and the cause was not found. The budget takes the model bench's figure.

``benches/power.py`` repeated the loop bench's transistor run at tt of the same whole run with a 0 V source in each
block's supply (7.3 CPU minutes, outside sign-off). The oscillator core with its source coils takes 5.24 mW, the CML
buffer 4.95, ``vco_buf`` 2.51, ``vco_amp`` 1.13, the pump 0.55, ``div2`` 0.43, the MMD 0.32, the PFD 0.12 and the
bias 0.06 mW, 15.312 mW in all against the loop bench's 15.31 mW. The datasheet gives the table and the area.

Amplitude loop on the extracted core
------------------------------------

Attempts on the amplitude loop (R-15, rows ``amplitude_margin`` and ``amplitude_crossover``) ran on the extracted
core with its centre-tap devices resized in the extracted netlist, none drawn, each by ``signoff sim`` of amploop at
ff and ss in a clone of a4c7563. The bank bench was not run, so ``amplitude_settle``, ``amplitude_steady`` and
``device_stress`` were not rerun for any attempt. The committed design holds a limit cycle in band 0 at ff
(no figure), reads 9.84 MHz in band 15 at ss and 27.41 degrees in band 0 at tt (whole run of 4d22174). The first
attempt is the review's planned retune. The second restores the amplifier's input level that the first took away
and lowers the high-frequency gain at ff. The third adds a smaller hold node to the second and keeps the first's
centre tap.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Reason
   * - 1
     - detector discharge 20 uA (XMSD, XMSR eight units), replica divider XR1 101.4u and XR2 14u, centre tap
       9.5 pF and 590 Ohm (zero kept at 28 MHz)
     - a detector pole and slew twice as fast, the swing kept by the divider, the ss crossover raised by the
       smaller capacitor
   * - 2
     - as 1, with the divider re-centred (XR1 85.2u, XR3 131.6u, vdet at 0.57 vdd) and the centre-tap resistor
       300 Ohm (zero at 56 MHz)
     - attempt 1 left peak and ref 0.1 V lower, the amplifier's output in triode at ff (1.0 V/V at 100 kHz in
       band 0), and above the zero the resistor alone sets the gain at ff
   * - 3
     - as 2, with vdet at 0.6 vdd (XR1 78.3u, XR3 138.5u), XM1 and XM2 at 80u (ng=40), and the centre tap of 1
       (9.5 pF, 590 Ohm)
     - half the gate on the detector's hold node, the input level of the committed design, and the zero's lead
       of attempt 1

.. list-table::
   :header-rows: 1

   * - Attempt
     - Crossover ff, bands 0, 8, 15 (MHz)
     - Margin ff, broken loop (degrees)
     - Margin ff, ringing (degrees)
     - Crossover ss (MHz)
     - Margin ss (degrees)
     - CPU minutes ff, ss
   * - committed
     - no figure
     - no figure
     - limit cycle in band 0
     - 9.84 in band 15
     - 91.71
     -
   * - 1
     - 57.42, 50.88, 46.35
     - 72.12, 72.50, 74.45
     - 18.29, 38.41, 44.14
     - 22.98, 12.90, 9.88
     - 103.18, 109.27, 109.73
     - 7.25, 6.67
   * - 2
     - 53.60, 47.43, 40.73
     - 51.62, 54.16, 58.28
     - 11.43, 35.20, 45.09
     - 24.45, 15.46, 12.46
     - 85.26, 93.07, 95.72
     - 6.95, 5.77
   * - 3
     - 70.18, 59.24, 51.35
     - 57.03, 64.90, 72.84
     - 14.58, 33.76, 41.45
     - 30.80, 16.50, 12.65
     - 98.38, 109.02, 109.69
     - 6.26, 6.21

No attempt holds a limit cycle in band 0 at ff. Its envelope rings down, keeping 0.36, 0.53 and 0.45 of each peak a
period at 81.7, 63.1 and 89.7 MHz. At ss no band rings in any attempt, so the ss margins are the broken loop's. No
attempt meets either row. The ff margin misses by 27 to 34 degrees in band 0, and bands 8 and 15 miss or just meet
it (33.76 to 45.09). The ss crossover of band 15 misses by 0.35 to 3.12 MHz. Attempt 3 is the nearest to meeting
both (12.65 MHz at ss, 14.58 degrees at ff). At tt it reads 53.64, 37.47 and 28.12 MHz and a margin of 31.72 degrees
in band 0 by its ringing (89.5 MHz, 0.154 kept a period) against 71.61 broken, 5.66 CPU minutes
(``signoff sim`` of amploop at tt on the attempt's copy). The seven runs took 44.8 CPU minutes.

The 20 uA discharge alone costs gain. Attempt 1 left peak and ref about 0.1 V lower than the committed design in
its run at ss, 0.10 and 0.11 V against 0.19 and 0.20 V in band 15 at ss, and
the detector and amplifier gave 4.8 V/V at 100 kHz there against 7.1, so the ss crossover stayed at 9.88 MHz
despite a third less capacitance. Re-centring the divider gave back 6.7 V/V and 12.46 MHz. At ff band 0 sits
at vbias 0.74 V in all three, where the detector and amplifier give 1.0, 1.9 and 3.5 V/V at 100 kHz against 2.2, 5.6 and 6.7 in band 15.

A hand fit of the closed runs of band 0 at ff (a script outside the repository, no ngspice run) fits one damped
sinusoid to the envelope and to vbias averaged over each half carrier cycle, and reads the phase between them at the
ringing. The oscillator's envelope lags vbias by 11 to 20 degrees more than the bench's single pole gives at the same
complex frequency (19.6, 16.0 and 11.2 in attempts 1 to 3). The detector and amplifier then lag the .ac at rest by 25
to 30 degrees (29.6, 25.4 and 29.7), of which up to about 10 is the ringing's decay, which the .ac at real frequency
leaves out. So the 40 to 54 degrees between the broken-loop and ringing margins of band 0 (53.8, 40.2 and 42.5) lie in both
halves, at 63 to 90 MHz. The ringing margin moved with the broken loop's, and no change to the centre tap's zero or
the detector's speed closed that gap. The
gain from band 15 at ss to band 0 at ff is about five times, so with 13 MHz at ss the loop crosses near 60 MHz or
more at ff, where that lag alone takes most of the 45 degrees. The next step is a gain that falls with the bank's
setting or the corner (a centre-tap capacitor switched with the bank's top bit, or an amplifier current that
tracks the tank's gain), not a further retune of the detector's pole or the centre tap.

Failures on the way, with cause and fix:

- The first run of attempt 1 stopped before any simulation. The extracted netlist's centre tap no longer matched
  the schematic (signoff compares the two). The schematic copy in the clone got the same values.
- Attempt 1's retune, taken from the schematic attempt in "Attempts on the amplitude loop's ringing", moved the
  amplifier's inputs 0.1 V down and put its output in triode at ff. Attempt 2 re-centred the divider.

Whole run with the flow
-----------------------

The whole ``.ci/run`` of 730a86a in a clean clone with an empty HOME on this machine passed in 3,598 s, 60 seconds
under the hour: 3,099 s for the ``pll`` specification, 488 s for its faults, and the tests beside them took
17.7 minutes. That is about two minutes more than the run of e0baf9f. The flow holds one slot for about ten minutes,
and the loop bench still starts only some 21 minutes in, once the spur bench's samples have been launched, so it ends
the specification. The next change to the schedule must start the loop earlier or take CPU out of the run.

Two-path tuning, part 1
-----------------------

The core now carries the tracking slice on a new port ``vtrack``, ``lf`` gives ``vmid``, and two new leaves sit in
the clock generator: ``track``, the tracking integrator, and ``fcount``, the fine counter on div2's output. The
logic does not drive them yet. The loop bench ties ``freeze`` high, the preset to code 8 and the counter's enable
low, and starts vtrack at vdd/2, so the clock generator still locks on one path. The slice is drawn at a quarter of
the size that the tracking reach needs, and the merged devices keep Magic's ``pre_layout=0``. Both wait for start-up
margin in the amplitude limit's release, for the reasons below. The blocks were built in separate working copies by
``signoff sim`` of one bench at one corner, and the figures below name those runs. None of them is a whole run
unless it says so.

Extraction of the drawn core
----------------------------

Magic's netlist gives every device ``pre_layout=0``. With it the kit's card drops the overlap and the RF length
terms that it adds for a schematic, expecting the extractor to draw that coupling. Magic's rules for the kit add
only part of it back. One pair piece (100 um, 25 fingers) and one varactor were drawn and extracted alone, outside the
repository, and simulated with ``pre_layout`` 0 and 1 beside the schematic's device. The comparison decks were not
committed.

.. list-table::
   :header-rows: 1

   * - Device
     - ``pre_layout=0`` against the schematic
     - ``pre_layout=1`` against the schematic
   * - pair piece, gate capacitance
     - at least 19 % low, 43.4 fF taken off and 12.5 fF of Magic's coupling put back
     - at most 3 % high
   * - varactor, capacitance swing over 0.3 to 0.9 V
     - 8.6 % lower
     - within the piece's 3 %

``pre_layout=1`` holds more of the real coupling. With ``pre_layout=0`` the overlap that the card drops outweighs
the wiring capacitance that the extraction adds, so the extracted bands lie about 55 MHz above the schematic's, which
this explains. With 1 both are there, and the bands fall below the schematic's. The merge was built for
``pre_layout=1`` and tested with it. It was then set back to 0 in the committed netlist. With 1, band 0 at 0.9 V at
ss reads 3.0526 GHz against ``bank_high``'s 3.075 GHz before any slice, and the re-centred tank of the slice's third
attempt (below) starts too late at ss. So
``pre_layout=1`` waits for the start-up repair and stays open as ``extraction_pre_layout`` in ``signoff/pending``.
``tests/test_merge_fingers.py`` checks the value that the merge writes.

The pair's NWell, tied to its source node, covers 640.8 um2 with a perimeter of 104.2 um a side. The kit's
``ddnwpsub`` with those figures gives 70 fF at 0.87 V. The sign-off refuses it in the cell's netlists (LVS finds no
``.subckt ddnwpsub``, the extracted netlist's check finds it undefined, and a plain D element fails LVS as ideal),
so both junctions sit on ``xcore.x_p`` and ``xcore.x_n`` in ``circuits/vco.spice`` and in the hand-wired oscillator
of ``benches/amploop.py``, with the ``tool:`` row ``vco_core_well_junction``.

The row ``vco_core_fingers`` named the wrong cause. The merge was exact net by net. The gap came from the kit's
terms that depend on ng (a fringe term divided by ng, an RF length term below ng 3), since the merge gave each side
one device of 125 fingers where five of 25 are drawn, and from 147 varactor fingers whose source and drain are both
on vctrl, whose pooled diffusion the merge had put on one terminal. The schematic now lists the pair as drawn, five
pieces of ng=25 a side, the merge shares each net's fingers out among the schematic's devices by their ng, and
vctrl's diffusion is pooled over the varactors and split evenly between source and drain. The row is gone.

Tracking slice
--------------

The slice hangs between the gates through a MIM capacitor a side, like a bank bit. Its MOS varactor's gate is on vt,
fed from vtrack through 20 kOhm of rppd, and its diffusions sit on a divider near a quarter of vdd, so raising
vtrack lowers the frequency. Between the gates it leaves the Colpitts ratio as it was, and on the source node it
would need 1.5 to 4 pF a side and collapse the fine window (R-44). Five sizes were run. Each full-size attempt reached
the tracking reach or came near it, and each cost start-up or the bands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Attempt
     - Slice and tank
     - Result
     - Cause
   * - 1
     - long channel, l=2 um, fingers of 4.4 um
     - band 15 at ss does not oscillate, pushing 93 MHz/V against 21 before
     - a series Q near 2, and the divider of vlo on vdd moves the slice with the supply
   * - 2
     - 0.32 pF MIM and 132 um on a 0.3 um channel a side
     - bands 7.6 % lower, f_high 3.02 GHz at ss, start-up at ss fails
     - the slice's fixed capacitance between the gates
   * - 3
     - 0.55 pF and 230 um a side, tank coil 1.8 nH a half, bank capacitors 1.3 times larger
     - the reach mostly met, Kv2/Kv1 2.2 to 3.4 at the centre, start-up at ss near 400 ns against the
       amplitude limit's 280 ns hold after enable
     - a smaller coil lowers the tank's gain at ss, and the slice's loss adds to it
   * - 4
     - 134 um on a 0.3 um channel, tank coil 2.2 nH
     - at ff 1.542 V of stress, settling 68.7 ns with no unsettled hold, reach 50.6 MHz below and 45.3 above
     - short of the reach below, run at ff only
   * - committed
     - 0.08 pF and 33 um (16 fingers of 0.3 um channel) a side, tank as before
     - f_high 3.1916 GHz and band 15 settled in 246.9 ns at ss, f_low 2.8624 GHz at ff, and a reach of 15.2 to
       19.5 MHz below and 11.4 to 12.2 MHz above (whole run of 7ee6f89)
     - a quarter of the size that the reach needs

Each attempt ran in a copy of the tree on the extracted core, by the bank bench or by its band ends alone (``bank.py
ends``), at the corners that its figures name. Attempt 3 was merged and then taken back. Its start-up at
ss fails the amplitude limit's release, which holds the limit 280 ns after enable. The repair of that release
comes with the amplitude loop, and with it the full slice of attempt 3 and ``pre_layout=1`` can return. Until then
``track_gain_ratio`` records that each full slice has a gain 2.2 to 3.4 times the fine path's at the centre, above
the 0.75 to 1.33 for which ``track_unity``'s window keeps the tracking loop's fT within 1.5 to 6 kHz.

The slice's vlo divider sits on the oscillator's supply. With the long channel of attempt 1 it raised the pushing
from 21 to 93 MHz/V. With the committed slice the bank bench reads 24.1, 67.3 and 20.0 MHz/V at the lock point at
tt, ss and ff (whole run of 7ee6f89), against 21.6, 52.5 and -16.8 before the slice (whole run of 4d22174). The
slice's own drift over temperature was not measured apart from the tank's.

Tracking integrator
-------------------

``track`` is a gm-C integrator in deep weak inversion, every branch near 12 nA, with 10 pF of MIM on vtrack. A
16-tap ladder of 300 Ohm units presets vtrack while ``hold`` is high, ``freeze`` opens both output switches, and
two comparators open one switch each at 0.11 and 0.855 of vdd. The bench ``track`` runs it with ``lf``'s vmid and
reads gm and the tail from one DC sweep of vctrl, the offset from 20 mismatch samples, the leakage frozen at
125 C, the preset's settling and the clamps from transients.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - unity frequency (kHz)
     - 2.843
     - 2.164
     - 4.167
   * - offset, worst systematic plus 3 sigma (mV)
     - 8.884
     - 12.662
     - 8.236
   * - leakage at 125 C, share of the tail (%)
     -
     - 0.352
     -
   * - preset settling (us)
     - 0.124
     - 0.168
     - 0.096
   * - clamps, low and high (V)
     - 0.124, 1.037
     - 0.119, 0.981
     - 0.131, 1.088

The figures come from the ``track`` bench in the whole run of 61f3154, with ``lf``'s vmid. The leakage row runs at ss
only, where 125 C and the slow corner bound it. While ``hold`` is high the ladder draws 198 to 288 uW over the corners
(whole run of 7ee6f89), for the 40 or so reference cycles of a preset only.

Failures on the way, with cause and fix:

- Separate operating points after each ``alter`` of vtrack met a singular matrix at ff. One DC sweep of vtrack over
  the taps gives every frozen current.
- KLU found the first operating point of the mismatch run singular at ss. The mismatch samples run on the sparse
  solver.
- A PMOS diffusion on vtrack leaks about 0.1 nA per volt to its well at ss and 125 C. Every PMOS on vtrack has its
  well on a node that follows vtrack, and a follower parks each open switch's outer node on a copy of vtrack.
- An NMOS copy at 12 nA gave 27 % more current at 1 V than at 0.1 V even 40 um long. A follower lifts the mirror
  input's drain toward the middle of vtrack's range.
- The first planted fault, the clamp reference's top resistor a tenth as long, was replaced by the bias copy's length
  entered as 0.4 um. ``track_unity`` caught it at three corners in 256 s after the specification (whole run of
  61f3154). ``benches/track.py unity`` now catches it from the DC run alone at tt, 12.35 kHz against the plan's 1.5
  to 6 kHz, in under half a minute.

vmid
----

vmid comes from a follower of one varactor finger, its gate at 0.915 of vdd, at 10 uA, filtered by 2 MOhm and 8 pF
(10 kHz), always on. The follower's Vgs falls with temperature as fast as the steepest point of the fine curve rises.
Against the steepest point read from the bank bench's fine curve it sits within 5.4 mV at tt, ss and ff and at tt
at -40 and 125 C, measured on the core before the slice was added. ``benches/blocks/vmid.py`` reads vmid and the
filter's supply from one operating point of ``lf`` alone.

Fine counter
------------

``fcount`` is a four-stage TSPC Johnson counter on div2's q, gated by its enable. Its clock gate is the only load on
q, 6.3 fF at tt with its wire, and a disabled copy loads qb alike so that div2's halves stay balanced. The ``fcount``
bench drives it at 3.6 GHz at tt, ss and ff and samples its state with the kit's flip-flops on an unrelated clock like
the reference. Over 40 samples a corner it reads no wrong state (``fine_count`` 0, ``fine_samples`` 40), in 5.3 to
6.1 CPU minutes a corner.

The plan adds three fine bits read at the two ends of a count window to the count of divider edges. That cannot
work. A divider edge is 12 div2 edges, and the divider's phase at each end of the window is unknown, so the counter's
state at the ends says nothing that the coarse count lacks. The logic must sample ``fcount`` at every reference edge
and add the steps, which the bench's step check supports. The row ``fine_count_join`` in ``signoff/pending`` holds
this until the logic is built.

Known-answer tests
------------------

``pytest.approx`` with ``rel`` alone allows an absolute error of 1e-12, so tests of jitter in seconds, charge in
coulombs and capacitance in farads passed for 0.0. Every such comparison now has ``abs=0`` or works in ps, fF and
fC. 27 bugs planted on a copy of the tree each fail at least one test, and 17 of them passed before. The tightened
tests found the bank's vctrl charge 0.2 % short, because its window ended a rounding error before the run's last
point, which is repaired. The cocotb cold start, band override and failed starts match the model's cycle exactly,
and ``lock_on_the_256th_clean_cycle`` checks that ``locked`` rises on the 256th clean cycle after a flag.

Whole run with the tracking slice
---------------------------------

The whole ``.ci/run`` of 61f3154 in a clean clone with an empty HOME took 4,312 s and 514 CPU minutes (user and
system time of everything it started), and failed. The specification took 3,850 s, its faults 441 s after it, and
the drawn core's sign-off 2,784 s beside it, behind the tests. ``ref_spur`` gave no figure at ss, where the spur
bench stopped on a ripple that was not yet periodic, 3.736 uV between its last two periods against 5 % of its
66.878 uV. Every other row printed, and what failed besides is in ``signoff/pending``.

The ripple run starts the filter from its lock point and runs 8 reference cycles. At ss the mean of vctrl still
moved 20 to 30 uV a cycle after them, the slower states of the filter settling from the preset. Hand reruns of that
run's deck read 3.736 uV again with lf's vmid source taken out and with a diode on the bias's ib_track output, which
the spur bench had left open, so neither new part moved it. 16 cycles read 1.50 uV and a ripple of 66.66 uV. The
bench now runs the ripple again at the same lag for twice as many cycles, up to 32, until it is periodic. At ss it
reads -92.98 dBc after one such rerun (``signoff sim`` of spur at ss on the working tree).

The new benches cost about 70 CPU minutes, so that run took 12 minutes longer than the whole run of 730a86a. Its
ngspice CPU minutes by bench, and those of the whole run of 7ee6f89 after the changes below:

.. list-table::
   :header-rows: 1

   * - Bench
     - 61f3154
     - 7ee6f89
   * - ``bank``
     - 137.2
     - 119.6
   * - ``loop``
     - 112.5
     - 82.3
   * - ``core`` (drawn core's sign-off)
     - 49.0
     - 40.9
   * - ``model``
     - 42.9
     - 34.6
   * - ``spur``
     - 29.2
     - 24.0
   * - ``amploop``
     - 19.5
     - 22.3
   * - faults
     - 19.2
     - under 0.1
   * - ``hold``
     - 16.1
     - 16.8
   * - ``fcount``
     - 15.8
     - 5.8
   * - ``drift``
     - 14.3
     - 14.8
   * - ``mmd``
     - 11.3
     - 9.9
   * - ``divdrive``
     - 10.1
     - 6.3
   * - ``track``
     - 9.7
     - 6.9
   * - ``vconoise``
     - 5.7
     - 5.3
   * - ``lockflag``
     - 2.6
     - 1.8

The machine was busy for 7.1 of its 8 cores on average, so the time follows the CPU. Four changes took CPU out, and three of them stay.

- The loop and model benches run the same band search, tuning, frozen-gain and pump decks at each corner. For the
  runs of 7ee6f89 and 3073a3c a bench could take the result of a deck that another bench had run, when the two decks
  and every file they include were the same but for comments. That saved about 9 CPU minutes a loop bench. It was
  taken out again, since each bench's figures must come from its own runs at its corner, and the loop bench runs
  its own decks as before.
- The pump fault reran the drift bench at tt, about 12 CPU minutes and most of the 441 s after the specification.
  ``benches/pump_levels.py`` reads each code's current against 45 uA times (3 + code) from one operating point at
  tt, within 10 %, in seconds. It reads 0.26 to 1.89 % on the schematic and -48.2 to -48.9 % with the fault.
- The track fault reran the track bench at three corners, 7 CPU minutes. ``benches/track.py unity`` reads the unity
  frequency from the DC run alone at tt against the plan's 1.5 to 6 kHz.
- The fine counter is sampled near 272 MHz instead of 125 MHz, 6.618 div2 periods a sample, so its 40 samples take
  less than half the run. At ss it reads no wrong state in 2.14 CPU minutes against 5.3 (``signoff sim`` of fcount
  at ss on the working tree).

The whole ``.ci/run`` of 7ee6f89 with these changes, in a clean clone with an empty HOME, passed in 3,356 s and 413.5
CPU minutes, and ended in SIGNOFF OPEN for ``pll`` and SIGNOFF PASS for ``vco_core``. The specification took
3,024 s and its four faults 54 s. The loop benches started 20.9 minutes in, 4 minutes earlier than before, and took
their band search and pump runs from the model benches, which they no longer do. The tests took 22.9 minutes beside the specification, and
the drawn core's sign-off behind them took 1,969 s and ended the run. Runs that had less company took less CPU time
each, so the bank, model and core benches also read lower. Every row reads as in the run of 61f3154 but ``ref_spur``
at ss, which now has its figure, -92.98 dBc. The whole run of 3073a3c, which changed only documents, plots and two
benches' log readers, passed in 3,211 s and 400.7 CPU minutes with the same figures in every row (specification
2,926 s, faults 58 s, drawn core's sign-off 1,211 s behind 33.1 minutes of tests).

The slice moved some figures of the run of 61f3154 against the whole run of 4d22174 before it. ``drift_window`` is
met both ways at tt, 0.172 and 0.158 V inside the window, where the band locked 39 mV outside it, since both
temperatures now choose band 7 and its lock point moves 0.27 V over -40 to 125 C. ``amplitude_settle`` reads 93.5 ns
at ff against 147.3, and ``amplitude_steady`` 3 holds against 17. The amplitude loop's margin reads 72.68 degrees at
tt against 27.41, and 10.49 at ff where band 0 held a limit cycle, while the crossover at ss fell from 9.84 to
8.36 MHz. The stretch row of ``vco_phase_noise`` reads -113.62 dBc/Hz at tt against -119.4, its pair share -114.79
with the ISF's gate rms at 0.576. R-36 found that figure set by how the ISF fit settles, so the slice's own noise is
not read apart yet, and the row stays in ``signoff/pending`` as ``vco_phase_noise_stretch``. The slice's bias
resistors and the vlo divider put their thermal noise on the varactor's terminals, which the full slice, four times
the gain, would make larger.

The whole ``.ci/run`` of 277fa8c, with each bench on its own runs again and the bias's ib_track output loaded by a
diode in every bench that has no ``track``, in a clean clone with ``../shared`` beside it and an empty HOME, passed in 3,463 s and 426.5 CPU minutes
(specification 3,403 s, faults 52 s, drawn core's sign-off 2,057 s behind 22.5 minutes of tests). The loop benches
took 103.2 CPU minutes on their own runs. The diodes on ib_track moved no row across its limit. The amplitude loop's
margin at tt moved most, to 73.8 from 72.68 degrees. Every other row moved by at most 0.2 in its printed unit (0.2 ps
of correction at ff, 0.1 % of agreement, 0.11 MHz of crossover at ff, 0.006 dB of peaking) or not at all. The README and datasheet give the run of 7ee6f89.
