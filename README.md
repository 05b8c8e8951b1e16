# pyrspreadclock

pyrspreadclock is a spread-spectrum LC clock generator, hard IP for a network-switch ASIC on IHP SG13G2. It locks a
3.0 GHz differential PMOS Colpitts oscillator to a 125 MHz reference and divides it by two into a 1.5 GHz CML fabric
clock, with an optional 0.5 % triangular down-spread from a MASH 1-1-1 modulator. Everything runs from 1.2 V
(±5 %, -40 to 125 °C) on sg13_lv devices, and the oscillator has a supply pin of its own, `vdd_osc`.

The oscillator uses coils as the current sources of its PMOS pair and a MOS varactor as one of the two feedback
capacitors of each half, so the swing at the gates exceeds the supply. Its amplitude loop is a linear loop: a peak
detector against a replica drives a transconductance amplifier into the centre tap of the tank coil, whose 14 pF is
the dominant pole. Read in bands 0, 8 and 15 on the drawn core, the loop crosses over at 13 MHz or more at tt, near
ten times the PLL's crossover, so the PLL sees the oscillator's settled gain, but band 15 at ss crosses over at
9.8 MHz. The pair is held off until enable and released by a slow ramp, and the bank's switch gates turn over some
50 ns to soften a band change. The loop's margin, read from the ringing of its closed run as well as with the loop
broken, is short of 45 degrees in the fastest band at tt, and at ff the loop of band 0 holds a limit cycle. At ff
the envelope also settles too slowly after a band change, and the swing exceeds the rating. All of these are listed
in `signoff/pending`.

The band search aims at the ratio of 24 with spread off, and the down-spread then runs the lock point up to 0.5 %
below it without a new search. Each count waits 32 reference cycles after its band changes. When no trial bit is kept,
band 0 is taken without a count of its own and the gain is counted in band 1, so every search releases vctrl 5,645
reference cycles after enable, and a band 0 too slow for the target fails at the lock wait. The loop's bandwidth moves
with Icp times Kvco, which changes between corners and along each band. After the band search, a gain count at a second
held level (0.7 vdd) sets a two-bit pump code, 135 to 270 µA.

The control logic `pll_ctrl` runs on the reference and on the divider's output. It enables the oscillator, searches
the band and counts the gain with vctrl held, releases the loop, and declares lock after 256 reference cycles with
neither PFD flag. A search that cannot succeed, a lock that never comes and a stopped clock each end with `cal_fail`
set and vctrl released. Its rules, crossings and timeline are in `doc/control_logic.rst`.

```
 ref ─► buffer ─┬─► pfd ─up/dn─► cp ─► lf ─vctrl─► vco on vdd_osc ─ck, ckb─► div2 ─► cml_buf ─► out_p, out_n
                │   ▲ │          ▲     ▲           ▲         │ ck
                │   │ │ late,    │ icp │ hold,     │ band    ▼
                │   │ │ early    │     │ shift     │   mmd 4 × tspc23 (16 + p) ─┐
                │ fb│ │          │     │           │         ▲ p                 │ fdiv
                │   └─┼──────────┼─────┼───────────┼─────────┼───────────────────┤
        clk_ref │     ▼          │     │           │         │                   │ clk_div
                └─► pll_ctrl ────┴─────┴───────────┴─────────┴───────────────────┘
                    startup_seq, band_search, gain_cal, lock_detect, pll_regs, spread_tri, mash111
                    en ─► bias_cgm, cp, vco   APB3, rst_n ◄─►   ─► locked, cal_done, cal_fail
```

| Register | Address | Bits | Field | Reset |
|---|---|---|---|---|
| CTRL | 0 | 0 | spread enable, taken in lock, switched at the top of the triangle | 0 |
| | | 1 | band override enable, taken at the next calibration | 0 |
| | | 7:4 | override band | 0 |
| | | 8 | start calibration, reads 0 | 0 |
| | | 9 | auto relock | 0 |
| DEPTH | 1 | 12:0 | down-spread depth in units of 2^-16 of the ratio, taken at the next switch-on, after a recalibration too | 7864 (0.12, 0.5 % of 24) |
| STATUS | 2 | 0, 1, 2 | locked, cal_done, cal_fail, through the synchronised reference watchdog (read only) | 0 |
| | | 3 | spread busy, a request seen on clk_div or the triangle running (read only) | 0 |
| | | 7:4 | band in use (read only) | 0 |
| COUNT | 3 | 11:0 | last count of the calibration (read only) | 0 |

The register port is APB3 on `clk_ref` with no wait states (psel, penable, pwrite, paddr[3:0], pwdata[15:0],
prdata[15:0], pready, pslverr). A write to STATUS or COUNT, or any access to addresses 4 to 15, answers with pslverr and
changes nothing.

## Results

The figures below come from one whole `.ci/run` of commit 4d22174 in a clean clone with an empty HOME on an 8-core
machine, in ngspice, on the drawn `vco_core` extracted by Magic with its fingers merged and every other block as its
schematic, at tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, resistors and capacitors wcs) and ff (1.26 V, -40 °C, bcs). It
ended in SIGNOFF OPEN for `pll` and SIGNOFF PASS for `vco_core`, with every fault caught, in 69 minutes. The whole run
of 97b0eea, with the schedule and the pump fault of the design notes' last section, gave the same figures but the worst
spur sample (-91.04 dBc), ended the same way and took 55 minutes, 46.5 for the specification and 8 for the faults. The source column says whether a figure comes from the transistors, from the loop model on parameters that the
same bench measured at that corner, or from the RTL. Against the schematic (whole run of 2ea0789) the bands rose by
about 60 MHz and Kvco at the lock point fell by a fifth at tt and a third at ss, so the drift window is now unmet, and
at ff the amplitude loop of band 0 holds a limit cycle, where `amploop` gives no figure.

| Row | Limit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | at most 2.925 | 2.825 | 2.731 | 2.923 | bank | transistors | met |
| Highest band, highest frequency (GHz) | at least 3.075 | 3.376 | 3.287 | 3.462 | bank | transistors | met |
| Least overlap of adjacent bands (%) | at least 20 | 79.1 | 42.2 | 109.2 | bank | transistors | met |
| Largest voltage across an oscillator device (V) | at most 1.65 | 1.620 | 1.412 | 1.907 | bank | transistors | unmet at ff, pending |
| Envelope settling after a band change (ns) | at most 100 | 78.5 | 86.9 | 147.3 | bank | transistors | unmet at ff, pending |
| Holds whose envelope never settles | 0 | 0 | 0 | 17 | bank | transistors | unmet at ff, pending |
| Supply pushing at the lock point (MHz/V) | printed | 21.6 | 52.5 | -16.8 | bank | transistors | |
| Lock run on the divider cells, at the sweeps' lock point, from 3.0 GHz (MHz) | printed | 0.08 | 0.22 | 0.02 | bank | transistors | |
| Amplitude loop crossover, worst of bands 0, 8 and 15 (MHz) | at least 13 | 23.07 | 9.84 | no figure | amploop | transistors | unmet at ss (band 15) and ff, pending |
| Amplitude loop phase margin, lesser of the broken loop and the closed run's ringing, worst of bands 0, 8 and 15 (degrees) | at least 45 | 27.41 | 91.71 | no figure | amploop | transistors | unmet at tt (band 0) and ff, pending |
| Cold-start lock time, band search and gain count included (µs) | at most 50 | 47.50 | 47.66 | 47.23 | model | model, on the logic's timeline | met |
| Closed-loop bandwidth, worst over the reach (MHz) | 1.4 to 2.6 | 1.10 | 0.58 | 0.79 | model | model | unmet, pending |
| Closed-loop peaking, worst over the reach (dB) | at most 1.5 | 1.31 | 1.79 | 1.97 | model | model | unmet at ss and ff, pending |
| Room between the reach and the ends of the band's curve (MHz) | at least 0 | -16.64 | -21.64 | -14.38 | model | model | unmet, pending |
| Integrated jitter, 10 kHz to 100 MHz, spread off (ps) | at most 1.5 (1.2 stretch) | 0.67 | 0.86 | 0.51 | model | model, an estimate | met |
| Spectral peak reduction, 100 kHz Gaussian (dB) | at least 15 | 16.17 | 16.19 | 16.14 | model | model | met |
| Reference spur at 125 MHz on 1.5 GHz (dBc) | at most -42 | -91.98 | -92.52 | -87.76 | spur | transistors with the measured gain | met |
| Reference spur, worst of 10 mismatch samples at tt (dBc) | at most -42 | -90.95 (-91.04 in 97b0eea) | | | spur | transistors | met |
| Oscillator frequency at the start of the closed loop, against 3.0 GHz (MHz) | printed | -0.05 | -0.01 | 0.10 | loop, transistor run | transistors | |
| Phase error at the start of the closed loop (ps) | at least 100 | 156.7 | 162.7 | 151.9 | loop, transistor run | transistors | met |
| Largest phase error, last 8 of 128 reference cycles (ps) | at most 50 | 11.4 | 17.7 | 11.7 | loop, settling run | PFD, pump and filter on transistors, oscillator and divider behavioural | met |
| Move of the phase error toward zero in 10 cycles (ps) | at least 0 | 66.8 | 59.0 | 64.5 | loop, transistor run | transistors | met |
| Model against transistors on the phase step, 10 cycles (% of the step) | at most 20 | 4.8 | 5.2 | 2.2 | loop, transistor run | both | met |
| Power of the analog blocks in lock (mW) | at most 40 at tt | 15.31 | | | loop, transistor run | transistors | met |
| Lock point inside the pump's window after -40 to 125 °C, both ways (V) | at least 0 | -0.039 | | | drift | transistors | unmet, pending |
| Bandwidth at the other end of the temperature range (MHz) | 1.4 to 2.6 | 1.90 | | | drift | model on transistor curves | met, one way only |
| Peaking at the other end of the temperature range (dB) | at most 1.5 | 0.95 | | | drift | model on transistor curves | met, one way only |
| Oscillator phase noise at 1 MHz from 3 GHz (dBc/Hz) | at most -114, stretch | -119.4 | | | vconoise | transistors, an estimate | stretch, met |
| Held vctrl drift during the band search (mV) | at most 17 | 0.26 | 0.24 | 0.04 | hold | transistors | met |
| PFD flag cases read wrong | 0 | 0 | 0 | 0 | lockflag | transistors | met |
| Divider periods of the wrong length, p switched every cycle | 0 | 0 | 0 | 0 | mmd | transistors | met |
| Divider periods of the wrong length, driven through vco_buf from 0.8 of the least settled swing | 0 | 0 | 0 | 0 | divdrive | transistors | met |
| Failed cases of the logic's benches and reset test | 0 | 0 | | | logic | RTL on Icarus, loops closed around the model | met |
| Cases run by the logic's benches | at least 6 | 29 | | | logic | RTL on Icarus | met |
| Setup slack after routing, worse of the slow and fast corners (ns) | at least 0 | 0.713 | | | flow, release run of a4c7563 | routed netlist in OpenSTA, 5 % derate | met |
| Hold slack after routing, worse of the slow and fast corners (ns) | at least 0 | 0.053 | | | flow, release run of a4c7563 | routed netlist in OpenSTA, 5 % derate | met |
| Detailed-routing violations | 0 | 0 | | | flow, release run of a4c7563 | router | met |

The flow rows come from `signoff run signoff/pll.toml --release` of a4c7563 in a clean clone with an empty HOME,
which reran every bench of the table. Its analog figures equal those of the whole run of e0baf9f, and the table's
figures above are the same but the spur sample named. The flow times the routed logic at the kit's slow (1.08 V,
125 °C) and fast (1.32 V, -40 °C) Liberty corners with a 5 % derate, and p against the divider's window at ss and at
ff. Setup slack is 0.713 and 1.362 ns, where p3 to the divider binds, and hold slack 0.197 and 0.053 ns.

**Release.** That release run ended in `SIGNOFF FAIL pll (not signed off)`. Its spec check passed 25 of 34 items,
and the nine that failed are the open rows of `signoff/pending`, which a release does not excuse: `device_stress`,
`amplitude_settle`, `amplitude_steady`, `amplitude_crossover` and `amplitude_margin` (R-15), and `bandwidth`,
`peaking`, `reach_margin` and `drift_window` (R-14). Its faults check caught all three planted faults. It took 61
minutes on this machine, 52.8 for the specification and 8.1 for the faults, with a by-hand amplitude-loop run on two
of the eight cores for most of it. The IP is therefore not released.

The drift bench prints its bandwidth and peaking only where the lock point lies inside the window, so only for the
calibration at 125 °C run at -40 °C. Calibrated at -40 °C the band locks 39 mV above the window at 125 °C. Each half of
the window must tune about 41 MHz for one calibration to hold the whole temperature range, and the extracted band
tunes 31 to 32 MHz. The row is open with R-14 (`signoff/pending`).

The search aims at the ratio of 24 with spread off. Aimed at the spread's centre it kept a band one step slower
calibrated at -40 °C, whose lock point at 125 °C lay 26 mV above the pump's window (whole run of c09d0f2). The reach
then takes the whole spread below the band's frequency at vdd/2, so the reach row reads further short, and it stays
open with the bandwidth and peaking rows, whose repair it shares.

The closed loop on transistors costs about 38 CPU minutes a corner for 64 reference cycles, so the loop bench uses
the two runs that the specification allows in its place. Both start at the band's lock point with the feedback edge
150 ps late, after the bench has searched the band at vdd/2 as the logic does and set the pump code from the gain
count.

| Run | Transistors | Behavioural | Cycles | Figures |
|---|---|---|---|---|
| settling | PFD, pump, filter, bias | oscillator on the band's measured curve through the amplitude loop's pole, divider by 24 | 128 | lock error |
| transistor | every block | none | 10 | start frequency, start error, divider count, correction, power, agreement with the model |

The transistor run holds C1 and C2 at the lock point of the model's curve while the oscillator starts from its kick
and its reference follows fdiv through a kit mux. After an 80 ns pre-run it releases the filter and switches the mux
to the 125 MHz source, and it prints the oscillator's frequency over the three divider cycles before the switch
against 3.0 GHz, where the model starts (see the design notes). The model takes every parameter from block runs at the same corner in the
`model` bench: the search bands and the chosen band's tuning curve (settled and with vbias frozen), the pump currents
of each code, the reset pulse, the static offset and the pump noise, the filter's values fitted to an AC run, the
varactor load, and the oscillator, reference and divider noise. Jitter and phase noise are estimates from device
noise, since ngspice has no periodic noise analysis.

The bandwidth and peaking rows are read at the worst point of the range over which the chosen band may have to lock:
half a band step, one count and 14 MHz of temperature drift on either side of its frequency at vdd/2, and the whole
spread more below it. The band's slope falls toward the ends of the window, so both rows are unmet there, while the
drift bench's one lock point inside the window gives 1.90 MHz.

![Tuning curves at tt](doc/plots/tuning.png)
![Closed-loop response at tt, ss and ff](doc/plots/response.png)
![Output phase noise by source at ss, the corner with the most jitter](doc/plots/phase_noise.png)
![Lock transient at tt](doc/plots/lock.png)

The plots come from the run folders of the whole run of 4d22174 on the extracted core (`make plots RUNS=...`): `benches/plot_model.py` on
the `model` bench's folders at tt, ss and ff (the model on the parameters that each measured), `benches/plot_lock.py`
on the `loop` bench's folder at tt (both runs, each with the model started as it was), `benches/plot_tuning.py` on
the `bank` bench's folder at tt, and `benches/plot_layout.py` on the GDS that `make layout` draws. The phase noise by
source comes from `benches/jitter_budget.py` on the `model` bench's folders of the whole run of e0baf9f, drawn at the
corner with the most jitter. That script also prints the jitter budget of `doc/jitter_budget.rst`.

## Blocks

| Cell | File | Function |
|---|---|---|
| bias_cgm | circuits/bias_cgm.spice | constant-gm reference with start-up, 10 µA to the pump, amplitude loop and CML buffer |
| pfd | circuits/pfd.spice | tristate PFD of kit flip-flops reset by one a21oi gate, `hold`, and the `late` and `early` flags |
| cp | circuits/cp.spice | current-steering pump, 45 µA times (3 + code) from a V/R reference, dummy branch held by a unity-gain OTA |
| lf | circuits/lf.spice | third-order passive filter in rppd and cap_cmim, held at vdd/2 or, with `shift`, at 0.7 vdd, and the always-on vmid from a replica of the fine varactor's threshold |
| track | circuits/track.spice | tracking integrator of two-path tuning, weak-inversion gm-C into 10 pF on vtrack, 16-tap preset, freeze and clamps |
| vco_core | circuits/vco_core.spice | PMOS Colpitts pair, feedback capacitors, fine varactors on vctrl, tracking slice on vtrack between the gates, 4-bit switched cap_cmim bank with slow gates, centre tap |
| coil_pi | circuits/coil_pi.spice | pi model of a coil, Q about 11 at 3 GHz |
| vco_amp | circuits/vco_amp.spice | amplitude loop: peak detector, replica and degenerated transconductance amplifier into vbias |
| vco_buf | circuits/vco_buf.spice | 0.6 capacitive divider, self-biased inverters, three AC-coupled NMOS gain stages and a driver, tank to rail-to-rail 3 GHz |
| tspc23 | circuits/tspc23.spice | TSPC 2/3 cell of the multi-modulus divider |
| div2 | circuits/div2.spice | TSPC divide-by-2 with both phases |
| fcount | circuits/fcount.spice | four-stage TSPC Johnson counter on div2's output, on only while the logic counts |
| cml_buf | circuits/cml_buf.spice | CML output buffer into 150 fF each side |
| vco, mmd, pll | circuits/ | parents that only wire the leaves |
| pll_ctrl | rtl/pll_ctrl.sv | control logic, wiring only |
| startup_seq, band_search, gain_cal, lock_detect, pll_regs | rtl/ | sequencer, band search and gain count, pump code, lock detector, registers, on clk_ref |
| spread_tri, mash111 | rtl/ | triangle profile and MASH 1-1-1 modulator on clk_div, p = 8 with spread off |
| edge_count, ref_watch, sync_bit, reset_sync | rtl/ | crossings between clk_ref and clk_div, and the watchdogs |

Band bit 1 closes its switch, adds capacitance and lowers the frequency. With spread off, p is 8 and the feedback
ratio is 24.

## Loop model

`model/` is a sampled description of the loop, one file a part. Each reference cycle the pump's charge enters the
filter's state equations, which are integrated exactly over the pulse and the rest of the cycle, and the oscillator
integrates vctrl through the local slope of its measured tuning curve. Its transfer follows the amplitude loop, with
the settled gain at low frequency and the frozen gain above the amplitude loop's bandwidth. The divider follows the
modulator of `model/mash.py`. The band search and the gain calibration work on counts with the logic's timeline,
edge for edge. Transfer functions use python-control for the bandwidth, the peaking and the noise of each source at the
output.

## Drawn core

`vco_core` is drawn by `layout/vco_core.py` with the kit's PCells (`doc/plots/layout.png`), 202.7 x 208.6 um,
`vco_core.area_um2` 42273. `make layout` draws it, extracts it with `signoff extract` and merges Magic's gate fingers
into ng (`layout/merge_fingers.py`), and both configurations simulate that netlist. `signoff run
signoff/vco_core.toml` checks DRC and LVS, extracts the capacitance, runs the `core` bench at tt, ss and ff (least
overlap 79.1, 42.9 and 108.1 %) and plants one layout fault, which LVS catches. The results table above is on that
netlist. The design notes give the shift of each figure from the schematic and the failures of the first whole run on it.

## Sign-off and tests

The project's sign-off is the `signoff` command, which must be installed on the machine (`signoff help`). Its last line
is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items in `signoff/pending`, which also lists every part of the specification that is not built yet.

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, these two commands install what is missing and run:

| Command | What it runs |
|---|---|
| `make test` | pytest: known answers of the measurement code, the benches' readers and the model, the cocotb benches of the logic on Icarus, its synthesis in Yosys, and the check of its crossings on the flattened netlist |
| `make signoff` | draws and extracts the core (`make layout`), runs `signoff run signoff/vco_core.toml` and `signoff run signoff/pll.toml`, whole, at tt, ss and ff, then prints `signoff/pending` |

`make weights` reads the capacitance that each band bit adds at 3 GHz in one AC run of `vco_core` at tt, and fails
unless each bit adds 1.6 to 2.4 times the bit below. `make test` runs it, and it catches the planted bank fault.
`make bank`, `make loop`, `make model` and `make spur` run one bench at tt while designing, and `make plots` redraws
the plots from the folders of a whole run. `make logic` runs the logic bench alone, and
`make corners RUNS=... RUN_NAME=...` saves the model bench's corners of a whole run for it in `tests/cases/corners`. `make crossings` runs each block's shortest bench at the four crossings of
the specification's ranges, outside CI, and the design notes record its figures.

`make flow` takes `pll_ctrl` through the kit's OpenROAD-flow-scripts (`flow/run.py`, needing `openroad` and
`$FLOW_HOME`) and prints its routed slack at the slow and fast Liberty corners, its routing violations and its cell
area. Its constraints read the divider's window of p from `flow/p_window.tcl`, which `make p_window` measures on
transistors at tt, ss and ff and writes, outside CI. `benches/power.py` splits the loop's power by block from a loop
bench's folder, and `benches/jitter_budget.py` splits the jitter by source from the model bench's folders. The
datasheet is `doc/datasheet.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, leaves and parents |
| layout/ | the drawing script of `vco_core` and the finger merging of its extracted netlist |
| benches/ | command benches, block runs shared by them (`benches/blocks`), plot scripts |
| rtl/, tb/ | SystemVerilog, its cocotb benches and the plant that closes the logic's loops around the model |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints, and the divider's window of p (generated) |
| model/ | the sampled loop model and the bit-exact model of the modulator |
| measure/ | waveform measurements and the ngspice runner |
| signoff/ | configuration, locked limits, open items |
| tests/ | pytest, planted faults, the model's corners for the logic bench (`tests/cases/corners`) |
| doc/ | datasheet, jitter budget, design review, design notes, control-logic rules, plots |
