Datasheet
=========

pyrspreadclock turns a 125 MHz reference into a 1.5 GHz differential CML clock for the fabric of a network-switch
ASIC, with an optional 0.5 % triangular down-spread at 31.25 kHz. It is hard IP on IHP SG13G2, built from sg13_lv
devices on a 1.2 V supply, and its oscillator has a supply pin of its own.

An LC oscillator runs at 3.0 GHz, and a TSPC stage divides it by two into the CML output buffer. The oscillator is a
differential PMOS Colpitts pair fed from the supply through coils, with a MOS varactor as one of the two feedback
capacitors of each half, so the swing at the gates exceeds the supply. A binary bank of MIM capacitors on sg13_lv
switches gives 16 bands. An amplitude loop holds the swing. It compares a peak detector with a replica and drives the
centre tap of the tank coil through a transconductance amplifier. The feedback divider is a chain of four TSPC 2/3
cells dividing by 16 + p. With spread off p is 8 and the ratio is 24. With spread on, a MASH 1-1-1 in the control logic
moves the mean ratio along a triangle from 24 down to 23.88. A tristate PFD, a current-steering pump with a V/R
reference and a third-order passive filter close the loop.

The parts of two-path tuning are on transistors but not yet driven by the logic. A tracking slice between the
oscillator's gates tunes with ``vtrack``, which the slow integrator ``track`` drives from vctrl against ``vmid``, a
replica of the fine varactor's steepest point in the filter. A fine counter ``fcount`` on div2's output gives the
logic the phase of the count between divider edges. Until the logic drives them, ``freeze`` is held high and vtrack
stays at its centre tap.

The control logic ``pll_ctrl`` calibrates the loop at start. It holds vctrl at vdd/2 and finds the band by a binary
search, one count of 1,024 reference cycles for each of the four bits. It then counts the gain of the chosen band at a
second held level (0.7 vdd), picks one of four pump currents from 135 to 270 µA, releases the loop and declares lock
after 256 reference cycles without a flag from the PFD. The rules and the timeline are in the control-logic page
(``doc/control_logic.rst``).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Reference
     - 125 MHz, CMOS
   * - Oscillator
     - 3.0 GHz, 16 bands, 2.769 to 3.276 GHz over vctrl 0.3 to 0.9 V at tt
   * - Feedback ratio
     - 24, spread 23.88 to 24
   * - Output
     - 1.5 GHz CML, 112 Ω loads to vdd and a 4 mA tail, into 150 fF each side
   * - Spread
     - 0.5 % down, triangular, 31.25 kHz (4,000 divider cycles)
   * - Pump current
     - 45 µA × (3 + code), code 0 to 3 from the gain count
   * - Loop filter
     - R1 7.0 kΩ, C1 140 pF, C2 3.0 pF, R3 3.2 kΩ, C3 1.57 pF beside the varactors' 0.86 pF at tt

Pins
----

The analog top is the subcircuit ``pll`` (``circuits/pll.spice``). Its control inputs come from ``pll_ctrl``, on
clk_ref but for p, which is on clk_div.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain or supply
     - Function
   * - ``vdd``
     - supply
     - 1.2 V
     - bias, PFD, pump, filter, dividers and CML buffer
   * - ``vdd_osc``
     - supply
     - 1.2 V
     - oscillator core, amplitude loop and the oscillator's buffer
   * - ``vss``
     - supply
     - ground
     -
   * - ``ref``
     - in
     - vdd, 125 MHz
     - reference, clocks the PFD's reference flip-flop
   * - ``en``
     - in
     - clk_ref
     - enables the bias, the pump and the oscillator
   * - ``hold``
     - in
     - clk_ref
     - parks vctrl at vdd/2 and holds the PFD in reset
   * - ``shift``
     - in
     - clk_ref
     - with ``hold``, moves the held level to 0.7 vdd
   * - ``band0`` to ``band3``
     - in
     - clk_ref
     - band, a set bit adds capacitance and lowers the frequency
   * - ``p0`` to ``p3``
     - in
     - clk_div
     - divider ratio 16 + p
   * - ``icp0``, ``icp1``
     - in
     - clk_ref
     - pump code
   * - ``out_p``, ``out_n``
     - out
     - vdd, 1.5 GHz
     - CML output
   * - ``fdiv``
     - out
     - clk_div
     - divider output, one rising edge a division cycle, into the PFD and to ``pll_ctrl`` as ``clk_div``
   * - ``late``, ``early``
     - out
     - ref and fdiv
     - PFD flags, up sampled a delay after the reference edge and dn the same delay after the feedback edge
   * - ``freeze``
     - in
     - clk_ref
     - stops the tracking integrator, vtrack holds its level
   * - ``preset0`` to ``preset3``
     - in
     - clk_ref
     - tap of the tracking integrator's 16-tap ladder, taken while ``hold`` is high
   * - ``count``
     - in
     - clk_ref
     - enables the fine counter on div2's output
   * - ``fine0`` to ``fine3``
     - out
     - div2's output
     - fine counter's state, one bit changing an edge, to be sampled on clk_ref

``pll_ctrl`` does not drive ``freeze``, the preset or ``count`` yet. Until it does, tie ``freeze`` high, the preset to
tap 8 (``preset3`` high, the others low) and ``count`` low, as the benches do, and the clock generator tunes on vctrl
alone with vtrack held.

The logic ``pll_ctrl`` (``rtl/pll_ctrl.sv``) takes ``clk_ref`` from the reference and ``clk_div`` from ``fdiv``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - ``clk_ref``
     - in
     - clock, 125 MHz
     - reference
   * - ``clk_div``
     - in
     - clock
     - divider output, 6.3 ns at the shortest
   * - ``rst_n``
     - in
     - asynchronous
     - reset, released on the second edge of each clock
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[15:0]``
     - in
     - clk_ref
     - APB3 register port
   * - ``prdata[15:0]``, ``pready``, ``pslverr``
     - out
     - clk_ref
     - APB3 register port, no wait states
   * - ``late``, ``early``
     - in
     - asynchronous
     - PFD flags, two flip-flops each onto clk_ref
   * - ``en``
     - out
     - clk_ref
     - to ``en``
   * - ``hold``, ``shift``
     - out
     - clk_ref, cleared by the clk_div watchdog
     - to ``hold`` and ``shift``
   * - ``icp[1:0]``
     - out
     - clk_ref
     - to ``icp0`` and ``icp1``, 1 from reset
   * - ``band[3:0]``
     - out
     - clk_ref
     - to ``band0`` to ``band3``
   * - ``p[3:0]``
     - out
     - clk_div
     - to ``p0`` to ``p3``, from flip-flops through an output buffer, 8 with spread off, settled within 1.97 ns of
       the clock pin's edge (``flow/p_window.tcl``)
   * - ``locked``, ``cal_done``, ``cal_fail``
     - out
     - clk_ref, gated by the clk_div watchdog
     - status

Registers
---------

The registers sit on the APB3 port at addresses 0 to 3. A write to STATUS or COUNT, or any access to addresses 4 to 15,
ends with ``pslverr`` and changes nothing. Unlisted bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0
     - CTRL
     - 0
     - spread enable, taken in lock and switched at the top of the triangle
     - 0
     - read, write
   * -
     -
     - 1
     - band override enable, taken at the next calibration
     - 0
     - read, write
   * -
     -
     - 7:4
     - override band
     - 0
     - read, write
   * -
     -
     - 8
     - start calibration
     - 0
     - write, reads 0
   * -
     -
     - 9
     - auto relock
     - 0
     - read, write
   * - 1
     - DEPTH
     - 12:0
     - down-spread depth in units of 2^-16 of the ratio, taken at the next switch-on of spread
     - 7864 (0.12, 0.5 % of 24)
     - read, write
   * - 2
     - STATUS
     - 0, 1, 2
     - locked, cal_done, cal_fail
     - 0
     - read
   * -
     -
     - 3
     - spread busy, a request seen on clk_div or the triangle running
     - 0
     - read
   * -
     -
     - 7:4
     - band in use
     - 0
     - read
   * - 3
     - COUNT
     - 11:0
     - last count of the calibration
     - 0
     - read

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply, ``vdd`` and ``vdd_osc``
     - 1.2 V ±5 % (1.14 to 1.26 V)
   * - Temperature
     - -40 to 125 °C
   * - Reference
     - 125 MHz
   * - Output load
     - 150 fF each side

The corners of sign-off are those of ``signoff/pll.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss
     - ss
     - 1.14
     - 125
     - wcs
   * - ff
     - ff
     - 1.26
     - -40
     - bcs

Results
-------

Every analog figure below comes from the whole sign-off run of commit 7ee6f89 in a clean clone with an empty HOME. It
ran in ngspice on the drawn ``vco_core``, extracted by Magic for capacitance with its gate fingers merged and the
tracking slice held at its centre, and every other block as its schematic. "Transistors, core extracted" marks such
a run. "Model" marks the sampled loop model on parameters that the same bench measured in block runs at that corner.
The run ended in SIGNOFF OPEN for ``pll`` and SIGNOFF PASS for ``vco_core``, with every fault caught. Each row is the
specification's or the project's own (``signoff/pll.toml``), and an unmet row is open in ``signoff/pending`` with the
reason given in the next table. The stretch row of the phase noise is printed by the sign-off as a note, and its
miss is listed there too.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 7ee6f89
     - ss, 7ee6f89
     - ff, 7ee6f89
     - Bench
     - Source
     - Status
   * - Lowest band, lowest frequency (GHz)
     - at most 2.925
     - 2.7686
     - 2.6783
     - 2.8623
     - bank
     - transistors, core extracted
     - met
   * - Highest band, highest frequency (GHz)
     - at least 3.075
     - 3.2755
     - 3.1916
     - 3.3571
     - bank
     - transistors, core extracted
     - met
   * - Least overlap of adjacent bands (% of a step)
     - at least 20
     - 74.4
     - 39.4
     - 104.1
     - bank
     - transistors, core extracted
     - met
   * - The same, in the sign-off of ``vco_core`` (% of a step)
     - at least 20
     - 74.4
     - 40.1
     - 103.9
     - core
     - transistors, core extracted
     - met
   * - Largest voltage across an oscillator device (V)
     - at most 1.65
     - 1.5133
     - 1.3922
     - 1.8036
     - bank
     - transistors, core extracted
     - unmet at ff
   * - Envelope settling after a band change (ns)
     - at most 100
     - 78.7
     - 91.2
     - 93.5
     - bank
     - transistors, core extracted
     - met
   * - Holds whose envelope never settles
     - 0
     - 0.0
     - 0.0
     - 3.0
     - bank
     - transistors, core extracted
     - unmet at ff
   * - Tracking curve's reach below f at vtrack's centre (MHz)
     - at least 62
     - 18.53
     - 19.51
     - 15.21
     - bank
     - transistors, core extracted
     - unmet
   * - Tracking curve's reach above f at vtrack's centre (MHz)
     - at least 47
     - 11.35
     - 12.16
     - 12.13
     - bank
     - transistors, core extracted
     - unmet
   * - Amplitude loop crossover, worst of bands 0, 8 and 15 (MHz)
     - at least 13
     - 18.62
     - 8.36
     - 37.24
     - amploop
     - transistors, core extracted
     - unmet at ss
   * - Amplitude loop phase margin, worst of bands 0, 8 and 15 (degrees)
     - at least 45
     - 72.68
     - 99.3
     - 10.49
     - amploop
     - transistors, core extracted
     - unmet at ff
   * - Cold-start lock time, band search included (µs)
     - at most 50
     - 47.23
     - 47.23
     - 47.23
     - model
     - model
     - met
   * - Closed-loop bandwidth, worst over the reach (MHz)
     - 1.4 to 2.6
     - 1.02
     - 0.5272
     - 0.8293
     - model
     - model
     - unmet
   * - Closed-loop peaking, worst over the reach (dB)
     - at most 1.5
     - 1.377
     - 1.903
     - 1.904
     - model
     - model
     - unmet at ss and ff
   * - Room between the reach and the ends of the band's curve (MHz)
     - at least 0
     - -19.05
     - -24.54
     - -16.17
     - model
     - model
     - unmet
   * - Integrated jitter, 10 kHz to 100 MHz, spread off (ps)
     - at most 1.5 (1.2 stretch)
     - 0.6748
     - 0.8464
     - 0.4624
     - model
     - model, an estimate from device noise
     - met
   * - Spectral peak reduction in 100 kHz, spread on (dB)
     - at least 15
     - 16.16
     - 16.19
     - 16.17
     - model
     - model
     - met
   * - Reference spur at 125 MHz on 1.5 GHz (dBc)
     - at most -42
     - -93.44
     - -92.98
     - -92.04
     - spur
     - pump and filter on transistors with the core's measured gain
     - met
   * - Reference spur, worst of 10 mismatch samples (dBc)
     - at most -42
     - -91.71
     -
     -
     - spur
     - as above
     - met
   * - Largest phase error over the last 8 of 128 cycles (ps)
     - at most 50
     - 12.9
     - 17.3
     - 10.9
     - loop, settling run
     - PFD, pump, filter and bias on transistors, oscillator and divider behavioural
     - met
   * - Phase error at the start of the closed loop (ps)
     - at least 100
     - 156.7
     - 162.6
     - 151.8
     - loop, transistor run
     - transistors, core extracted
     - met
   * - Move of the phase error toward zero in 10 cycles (ps)
     - at least 0
     - 76.1
     - 62.1
     - 54.9
     - loop, transistor run
     - transistors, core extracted
     - met
   * - Model against transistors on the phase step (% of the step)
     - at most 20
     - 8.6
     - 6.4
     - 2.2
     - loop, transistor run
     - both
     - met
   * - Supply power of the analog blocks in lock (mW)
     - at most 40, at tt
     - 15.36
     -
     -
     - loop, transistor run
     - transistors, core extracted
     - met
   * - Oscillator phase noise at 1 MHz from 3 GHz, stretch (dBc/Hz)
     - at most -114, at tt
     - -113.62
     -
     -
     - vconoise
     - transistors, core extracted, an estimate from device noise
     - stretch missed
   * - Lock point inside the pump's window after -40 to 125 °C, each way (V)
     - at least 0
     - 0.172 and 0.158
     -
     -
     - drift
     - transistors, core extracted
     - met
   * - Bandwidth calibrated at the other end of the temperature range, each way (MHz)
     - 1.4 to 2.6
     - 2.056 and 2.025
     -
     -
     - drift
     - model on transistor curves
     - met
   * - Peaking calibrated at the other end of the temperature range, each way (dB)
     - at most 1.5
     - 0.85 and 0.89
     -
     -
     - drift
     - model on transistor curves
     - met
   * - Held vctrl drift during the band search (mV)
     - at most 17
     - 0.258
     - 0.24
     - 0.04
     - hold
     - transistors
     - met
   * - Divider periods of the wrong length, p switched every cycle
     - 0
     - 0.0
     - 0.0
     - 0.0
     - mmd
     - transistors
     - met
   * - Divider periods of the wrong length, driven through ``vco_buf``
     - 0
     - 0.0
     - 0.0
     - 0.0
     - divdrive
     - transistors
     - met
   * - PFD flag cases read wrong
     - 0
     - 0.0
     - 0.0
     - 0.0
     - lockflag
     - transistors
     - met
   * - Fine counter states sampled wrong, 40 samples at a 3.6 GHz input
     - 0
     - 0.0
     - 0.0
     - 0.0
     - fcount
     - transistors
     - met
   * - Tracking integrator's unity frequency (kHz)
     - 2.0 to 4.5
     - 2.843
     - 2.164
     - 4.167
     - track
     - transistors
     - met
   * - Tracking integrator's offset, systematic and 3 sigma (mV)
     - at most 20
     - 8.884
     - 12.662
     - 8.236
     - track
     - transistors
     - met
   * - Tracking integrator's frozen leakage at 125 °C (% of its tail)
     - at most 1
     -
     - 0.352
     -
     - track
     - transistors
     - met
   * - Preset settling within 2 mV (µs)
     - at most 0.3
     - 0.1241
     - 0.168
     - 0.0958
     - track
     - transistors
     - met
   * - Lowest vtrack at full drive down (V)
     - at least 0.1
     - 0.1243
     - 0.1189
     - 0.1309
     - track
     - transistors
     - met
   * - Highest vtrack at full drive up (V)
     - at most 1.1
     - 1.0368
     - 0.9808
     - 1.0883
     - track
     - transistors
     - met

No release run has been made since that of a4c7563, which ended in SIGNOFF FAIL, since a release excuses no open
row. Rows still open, with the reason that ``signoff/pending`` gives in full:

.. list-table::
   :header-rows: 1

   * - Row
     - Reason
   * - Largest device voltage
     - 1.804 V at ff between the core pair's gate and ground, an overshoot at enable and band changes. Nine attempts
       on the schematic are recorded in the design notes.
   * - Bandwidth, peaking, reach
     - The band's tuning curve is narrower than the reach that one calibration must hold and its slope falls toward
       the ends, where the bandwidth falls. Two-path tuning is the repair. Its tracking slice, integrator, vmid and
       fine counter are built, and the loop around them is not closed yet.
   * - Tracking reach below and above
     - The tracking slice is drawn at a quarter of the size that 62 MHz below and 47 MHz above need, and reaches
       15.2 to 19.5 MHz below and 11.4 to 12.2 MHz above. Each full-size slice started too late at ss for the
       amplitude loop's release, whose repair comes first.
   * - Amplitude loop crossover and margin
     - Band 15 at ss crosses over at 8.36 MHz, since its bank loads the tank most and its envelope gain is the least.
       At ff the margin is 10.49 degrees, since the detector and amplifier have more lag with a carrier than the AC
       analysis sees at rest. The repair is a gain that falls with the bank's setting or the corner.
   * - Unsettled holds
     - At ff the envelope of 3 holds of the bank run still rings at their end. It waits on the repair of the
       amplitude loop.

Figures printed by the same run with no row:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 7ee6f89
     - ss, 7ee6f89
     - ff, 7ee6f89
     - Bench
     - Source
   * - Band and pump code chosen by the calibration
     - 7, 3
     - 4, 3
     - 10, 2
     - model
     - transistors, core extracted
   * - Kvco at the lock point (MHz/V)
     - 111.8
     - 105.4
     - 107.7
     - model
     - transistors, core extracted
   * - Fine gain Kv1 at vmid and tracking gain Kv2 at vtrack's centre (MHz/V)
     - 125.4, -54.4
     - 114.6, -56.7
     - 124.1, -51.6
     - bank, tracking run
     - transistors, core extracted
   * - Supply pushing at the lock point (MHz/V)
     - 24.1
     - 67.3
     - 20.0
     - bank
     - transistors, core extracted
   * - Supply power of the analog blocks in lock (mW)
     - 15.36
     - 13.26
     - 17.27
     - loop, transistor run
     - transistors, core extracted
   * - Oscillator frequency at the start of the closed loop, against 3.0 GHz (MHz)
     - 0.01
     - 0.06
     - 0.13
     - loop, transistor run
     - transistors, core extracted
   * - Tracking integrator's power, running and while a preset is held (µW)
     - 20.3, 238.0
     - 21.6, 197.8
     - 21.0, 288.1
     - track
     - transistors

The logic is judged once. Its bench ran in the same sign-off run of 7ee6f89. The flow bench ran in the release run
of a4c7563 (``signoff run signoff/pll.toml --release`` in a clean clone), and the logic has not changed since. It times the routed design at the kit's slow
(1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners with a 5 % derate, p against the divider's window at ss and at
ff, and each slack row takes the worse of the two.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
     - Source
     - Status
   * - Failed cases of the logic's benches and reset test
     - 0
     - 0
     - logic bench, 7ee6f89
     - RTL on Icarus, loops closed around the model
     - met
   * - Cases run by the logic's benches
     - at least 6
     - 30
     - logic bench, 7ee6f89
     - RTL on Icarus
     - met
   * - Setup slack after routing (ns)
     - at least 0
     - 0.713 (slow), 1.362 (fast)
     - release run of a4c7563
     - routed netlist in OpenSTA
     - met
   * - Hold slack after routing (ns)
     - at least 0
     - 0.197 (slow), 0.053 (fast)
     - release run of a4c7563
     - routed netlist in OpenSTA
     - met
   * - Detailed-routing violations
     - 0
     - 0
     - release run of a4c7563
     - router
     - met

The split of the integrated jitter by source, and the modulator's quantisation noise with spread on, are in the
jitter budget (``doc/jitter_budget.rst``).

Power by block
--------------

The loop bench prints only the sum of its two supplies. ``benches/power.py`` repeated the transistor run of the loop
bench's folder at tt of the whole run of e0baf9f, with the same deck, header and netlist (transistors, core
extracted), and fed each block through a 0 V source of its own. It averages each source's power over the window of the loop bench, the last 8 reference
cycles of the run. The run took 7.3 CPU minutes outside sign-off (``build/sim/datasheet-power-tt``). Its two supplies
gave 6.428 and 8.884 mW, the figures that the whole run's own data gives over the same window, and its sum of
15.312 mW equals the loop bench's 15.31 mW to the printed digit.

The tracking slice, ``track`` and ``fcount`` came after that run and are not in the split below. In the whole run of
7ee6f89 the loop bench reads 15.36 mW at tt with all three in place, ``track`` frozen and the counter off. Its own
bench gives ``track`` 20.3 µW running at tt and 238 µW while a preset is held, and ``fcount`` draws 171 µW counting
at 3.6 GHz and 0.1 µW off at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Power at tt (mW)
     - Share (%)
   * - Oscillator core with its two source coils
     - vdd_osc
     - 5.242
     - 34.2
   * - Amplitude loop (``vco_amp``)
     - vdd_osc
     - 1.130
     - 7.4
   * - Oscillator buffer (``vco_buf``)
     - vdd_osc
     - 2.512
     - 16.4
   * - CML output buffer
     - vdd
     - 4.947
     - 32.3
   * - div2
     - vdd
     - 0.428
     - 2.8
   * - Multi-modulus divider
     - vdd
     - 0.323
     - 2.1
   * - Pump
     - vdd
     - 0.554
     - 3.6
   * - PFD
     - vdd
     - 0.115
     - 0.8
   * - Bias
     - vdd
     - 0.061
     - 0.4
   * - Loop filter
     - vdd
     - under 0.001
     - 0.0
   * - Sum
     -
     - 15.312
     - 100

The bias's three 10 µA outputs are PMOS sources, so the reference currents of the pump, the amplitude loop and the
CML buffer count in the bias. The filter draws from vdd only through its hold divider and the switches' drivers,
which are off or static in lock.

The logic's power has no transistor figure. The flow's ``report_power`` on the routed netlist (release run of a4c7563)
gives 9.15 mW at the slow Liberty corner and 14.1 mW at the fast one, with OpenSTA's default switching activity and
clk_div at its constraint of 6.3 ns, where it runs at 8 ns in lock. The clock tree takes 40 % of it at the slow
corner. It is an estimate from Liberty with no simulated activity and not at tt, and the power row holds the analog
blocks alone.

Area
----

Only ``vco_core`` is drawn. The other analog blocks have no layout, so their area is counted here by their MIM
capacitors alone, at the kit's 1.5 fF/µm², from the width and length of each ``cap_cmim`` in ``circuits/``.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (µm²)
     - From
   * - ``vco_core``, drawn
     - 42,273 (202.65 × 208.6 µm)
     - bounding box of the GDS of the whole run of e0baf9f, read with klayout
   * - ``pll_ctrl``, die
     - 198,016 (444.99 × 444.99 µm)
     - release run of a4c7563, 35 % utilisation at floorplan
   * - ``pll_ctrl``, standard cells after routing
     - 65,460
     - the same run, 39 % of the core area
   * - Loop filter MIM
     - 96,360 (C1 93,312, C2 1,998, C3 1,050)
     - ``circuits/lf.spice``, 144.5 pF
   * - Other MIM outside the core
     - 9,758 (pump 6,961, amplitude loop 1,778, CML buffer 400, bias 324, oscillator buffer 296)
     - ``circuits/``, 14.6 pF
   * - Total, logic as its die
     - 346,407
     -
   * - Total, logic as its standard cells
     - 213,851
     -

The total leaves out the coils, which are pi models outside the drawn cell (two 10 nH source coils and the
centre-tapped 5 nH tank coil), and the devices, resistors, wiring and spacing of every analog block but ``vco_core``.

Plots
-----

.. figure:: plots/tuning.png

   Settled tuning curves of the 16 bands at tt. ``benches/plot_tuning.py`` on the bank bench's folder at tt of the
   whole run of 4d22174, core extracted, whose figures equal those of e0baf9f.

.. figure:: plots/lock.png

   Phase error of the settling run and of the transistor run at tt, each with the model started as it was.
   ``benches/plot_lock.py`` on the loop bench's folder at tt of the whole run of 4d22174, core extracted.

.. figure:: plots/response.png

   Closed-loop response at the lock point at tt, ss and ff. ``benches/plot_model.py`` on the model bench's folders of
   the whole run of 4d22174 (model).

.. figure:: plots/phase_noise.png

   Output phase noise by source at ss, the corner with the most jitter. ``benches/jitter_budget.py`` on the model
   bench's folders of the whole run of e0baf9f (model, an estimate from device noise).

.. figure:: plots/layout.png

   The drawn ``vco_core``. ``benches/plot_layout.py`` on the GDS that ``make layout`` draws.

