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
     - 3.0 GHz, 16 bands, 2.825 to 3.376 GHz over vctrl 0.3 to 0.9 V at tt
   * - Feedback ratio
     - 24, spread 23.88 to 24
   * - Output
     - 1.5 GHz CML, 112 Ω loads to vdd and a 4 mA tail, into 150 fF each side
   * - Spread
     - 0.5 % down, triangular, 31.25 kHz (4,000 divider cycles)
   * - Pump current
     - 45 µA × (3 + code), code 0 to 3 from the gain count
   * - Loop filter
     - R1 7.0 kΩ, C1 140 pF, C2 3.0 pF, R3 3.2 kΩ, C3 1.57 pF beside the varactors' 0.85 pF at tt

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

Every analog figure below comes from the whole sign-off run of commit e0baf9f in a clean clone with an empty HOME. It
ran in ngspice on the drawn ``vco_core``, extracted by Magic for capacitance with its gate fingers merged, and every
other block as its schematic. "Transistors, core extracted" marks such a run. "Model" marks the sampled loop model on
parameters that the same bench measured in block runs at that corner. The run ended in SIGNOFF OPEN for ``pll`` and
SIGNOFF PASS for ``vco_core``, with every fault caught. Each row is the specification's or the project's own
(``signoff/pll.toml``), and an unmet row is open in ``signoff/pending`` with the reason given in the next table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, e0baf9f
     - ss, e0baf9f
     - ff, e0baf9f
     - Bench
     - Source
     - Status
   * - Lowest band, lowest frequency (GHz)
     - at most 2.925
     - 2.8252
     - 2.7311
     - 2.9232
     - bank
     - transistors, core extracted
     - met
   * - Highest band, highest frequency (GHz)
     - at least 3.075
     - 3.3763
     - 3.2873
     - 3.4622
     - bank
     - transistors, core extracted
     - met
   * - Least overlap of adjacent bands (% of a step)
     - at least 20
     - 79.1
     - 42.2
     - 109.2
     - bank
     - transistors, core extracted
     - met
   * - The same, in the sign-off of ``vco_core`` (% of a step)
     - at least 20
     - 79.1
     - 42.9
     - 108.1
     - core
     - transistors, core extracted
     - met
   * - Largest voltage across an oscillator device (V)
     - at most 1.65
     - 1.6203
     - 1.4122
     - 1.9072
     - bank
     - transistors, core extracted
     - unmet at ff
   * - Cold-start lock time, band search included (µs)
     - at most 50
     - 47.50
     - 47.66
     - 47.23
     - model
     - model
     - met
   * - Closed-loop bandwidth, worst over the reach (MHz)
     - 1.4 to 2.6
     - 1.102
     - 0.578
     - 0.789
     - model
     - model
     - unmet
   * - Closed-loop peaking, worst over the reach (dB)
     - at most 1.5
     - 1.312
     - 1.787
     - 1.972
     - model
     - model
     - unmet at ss and ff
   * - Integrated jitter, 10 kHz to 100 MHz, spread off (ps)
     - at most 1.5
     - 0.6705
     - 0.8615
     - 0.5124
     - model
     - model, an estimate from device noise
     - met
   * - Integrated jitter, stretch (ps)
     - at most 1.2
     - 0.6705
     - 0.8615
     - 0.5124
     - model
     - model, an estimate from device noise
     - met
   * - Spectral peak reduction in 100 kHz, spread on (dB)
     - at least 15
     - 16.17
     - 16.19
     - 16.14
     - model
     - model
     - met
   * - Reference spur at 125 MHz on 1.5 GHz (dBc)
     - at most -42
     - -91.98
     - -92.52
     - -87.76
     - spur
     - pump and filter on transistors with the core's measured gain
     - met
   * - Reference spur, worst of 10 mismatch samples (dBc)
     - at most -42
     - -91.04
     -
     -
     - spur
     - as above
     - met
   * - Largest phase error over the last 8 of 128 cycles, tt (ps)
     - at most 50
     - 11.4
     -
     -
     - loop, settling run
     - PFD, pump, filter and bias on transistors, oscillator and divider behavioural
     - met
   * - Largest phase error over the last 8 of 128 cycles (ps)
     - at most 50
     - 11.4
     - 17.7
     - 11.7
     - loop, settling run
     - as above
     - met
   * - Phase error at the start of the closed loop (ps)
     - at least 100
     - 156.7
     - 162.7
     - 151.9
     - loop, transistor run
     - transistors, core extracted
     - met
   * - Model against transistors on the phase step (% of the step)
     - at most 20
     - 4.8
     - 5.2
     - 2.2
     - loop, transistor run
     - both
     - met
   * - Supply power of the analog blocks in lock (mW)
     - at most 40, at tt
     - 15.31
     -
     -
     - loop, transistor run
     - transistors, core extracted
     - met
   * - Oscillator phase noise at 1 MHz from 3 GHz, stretch (dBc/Hz)
     - at most -114, at tt
     - -119.43
     -
     -
     - vconoise
     - transistors, core extracted, an estimate from device noise
     - met
   * - Lock point inside the pump's window after -40 to 125 °C, each way (V)
     - at least 0
     - -0.039 and 0.107
     -
     -
     - drift
     - transistors, core extracted
     - unmet
   * - Bandwidth calibrated at the other end of the temperature range (MHz)
     - 1.4 to 2.6
     - 1.898
     -
     -
     - drift
     - model on transistor curves
     - met
   * - Peaking calibrated at the other end of the temperature range (dB)
     - at most 1.5
     - 0.95
     -
     -
     - drift
     - model on transistor curves
     - met
   * - Held vctrl drift during the band search (mV)
     - at most 17
     - 0.258
     - 0.240
     - 0.040
     - hold
     - transistors
     - met
   * - Move of the phase error toward zero in 10 cycles (ps)
     - at least 0
     - 66.8
     - 59.0
     - 64.5
     - loop, transistor run
     - transistors, core extracted
     - met
   * - Amplitude loop crossover, worst of bands 0, 8 and 15 (MHz)
     - at least 13
     - 23.07
     - 9.84
     - no figure
     - amploop
     - transistors, core extracted
     - unmet at ss, no figure at ff
   * - Amplitude loop phase margin, worst of bands 0, 8 and 15 (degrees)
     - at least 45
     - 27.41
     - 91.71
     - no figure
     - amploop
     - transistors, core extracted
     - unmet at tt, no figure at ff
   * - Envelope settling after a band change (ns)
     - at most 100
     - 78.5
     - 86.9
     - 147.3
     - bank
     - transistors, core extracted
     - unmet at ff
   * - Holds whose envelope never settles
     - 0
     - 0
     - 0
     - 17
     - bank
     - transistors, core extracted
     - unmet at ff
   * - Divider periods of the wrong length, p switched every cycle
     - 0
     - 0
     - 0
     - 0
     - mmd
     - transistors
     - met
   * - Divider periods of the wrong length, driven through ``vco_buf``
     - 0
     - 0
     - 0
     - 0
     - divdrive
     - transistors
     - met
   * - PFD flag cases read wrong
     - 0
     - 0
     - 0
     - 0
     - lockflag
     - transistors
     - met
   * - Room between the reach and the ends of the band's curve (MHz)
     - at least 0
     - -16.64
     - -21.64
     - -14.38
     - model
     - model
     - unmet

The release run of a4c7563 ended in SIGNOFF FAIL, since a release excuses no open row. Rows still open, with the
reason that ``signoff/pending`` gives in full:

.. list-table::
   :header-rows: 1

   * - Row
     - Reason
   * - Largest device voltage
     - 1.907 V at ff between the core pair's gate and ground. Nine attempts on the schematic are recorded in the
       design notes.
   * - Bandwidth, peaking, reach
     - The band's tuning curve is narrower than the reach that one calibration must hold and its slope falls toward
       the ends, where the bandwidth falls. The layout's capacitance on the core's sources and gates dilutes the
       varactors, so Kvco at the lock point fell against the schematic. The repair is a flatter and wider varactor
       curve with finer bank steps.
   * - Drift window
     - Calibrated at -40 °C, band 10 locks at 0.939 V at 125 °C, 39 mV above the pump's window. Each half of the
       window must tune 41 MHz for one calibration to hold the temperature range, and the extracted band tunes 31 to
       32 MHz. Three attempts on the extracted netlist are recorded. The repair is the one above.
   * - Amplitude loop crossover and margin
     - Band 15 at ss crosses over at 9.84 MHz, since its bank loads the tank most and its envelope gain is the
       least. Band 0 at tt rings with a margin of 27.41 degrees, since the detector and amplifier have more lag with
       a carrier than the AC analysis sees at rest. At ff the closed run of band 0 holds a limit cycle, so the bench
       stops with no figure. The repair retunes the detector and the centre tap.
   * - Envelope settling and unsettled holds
     - At ff the envelope of 17 holds of the bank run never settles, a ringing of the amplitude loop, and the
       slowest settling takes 147.3 ns. Both wait on the repair of the amplitude loop.

Figures printed by the same run with no row:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, e0baf9f
     - ss, e0baf9f
     - ff, e0baf9f
     - Bench
     - Source
   * - Band and pump code chosen by the calibration
     - 9, 3
     - 6, 3
     - 13, 2
     - model
     - transistors, core extracted
   * - Kvco at the lock point (MHz/V)
     - 117.4
     - 97.1
     - 145.9
     - model
     - transistors, core extracted
   * - Supply pushing at the lock point (MHz/V)
     - 21.6
     - 52.5
     - -16.8
     - bank
     - transistors, core extracted
   * - Supply power of the analog blocks in lock (mW)
     - 15.31
     - 13.13
     - 16.84
     - loop, transistor run
     - transistors, core extracted
   * - Oscillator frequency at the start of the closed loop, against 3.0 GHz (MHz)
     - -0.05
     - -0.01
     - 0.10
     - loop, transistor run
     - transistors, core extracted

The logic is judged once. Its bench ran in the same sign-off run. The flow bench ran in the release run of a4c7563
(``signoff run signoff/pll.toml --release`` in a clean clone), since the sign-off of e0baf9f had no flow yet. That run
reran every bench, and every analog figure above came out the same. It times the routed design at the kit's slow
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
     - logic bench, e0baf9f
     - RTL on Icarus, loops closed around the model
     - met
   * - Cases run by the logic's benches
     - at least 6
     - 29
     - logic bench, e0baf9f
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

