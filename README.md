# pyrspreadclock

pyrspreadclock is a spread-spectrum LC clock generator, hard IP for a network-switch ASIC on IHP SG13G2. It locks a
3.0 GHz differential PMOS Colpitts oscillator to a 125 MHz reference and divides it by two into a 1.5 GHz CML fabric
clock, with an optional 0.5 % triangular down-spread from a MASH 1-1-1 modulator. Everything runs from 1.2 V
(±5 %, -40 to 125 °C) on sg13_lv devices, and the oscillator has a supply pin of its own, `vdd_osc`.

The oscillator uses coils as the current sources of its PMOS pair and a MOS varactor as one of the two feedback
capacitors of each half, so the swing at the gates exceeds the supply. Its amplitude loop is a linear loop: a peak
detector against a replica drives a transconductance amplifier into the centre tap of the tank coil, whose 14 pF is
the dominant pole. Read in bands 0, 8 and 15 on the drawn core, the loop crosses over at 18.6 MHz at tt, near
fourteen times the PLL's crossover, so the PLL sees the oscillator's settled gain, but band 15 at ss crosses over at
8.4 MHz. The pair is held off until enable and released by a slow ramp, and the bank's switch gates turn over some
50 ns to soften a band change. The loop's margin, read from the ringing of its closed run as well as with the loop
broken, is 72.7 degrees at tt and 10.5 degrees at ff. At ff three holds of the bank run still ring at their end, and
the swing exceeds the rating. These are listed in `signoff/pending`.

Two-path tuning is built in part. A tracking slice between the gates, its varactor on `vtrack`, a slow
gm-C integrator `track` that drives vtrack from vctrl against `vmid`, vmid from a replica of the fine varactor in `lf`,
and a fine counter `fcount` on div2's output are on transistors. The logic does not drive them yet, so vtrack is held
at its centre tap and the loop tunes on vctrl alone. The slice is drawn at a quarter of the size its reach needs,
since the full slice starts too late at ss for the amplitude loop's release.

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

 lf ─vctrl, vmid─► track ─vtrack─► vco          div2 ─q─► fcount ─fine0..3─►
                     ▲ hold, freeze, preset0..3               ▲ count
                     (tied in the benches until pll_ctrl drives them)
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

The figures below come from one whole `.ci/run` of commit 7ee6f89 in a clean clone with an empty HOME on an 8-core
machine, in ngspice, on the drawn `vco_core` extracted by Magic with its fingers merged and every other block as its
schematic, at tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, resistors and capacitors wcs) and ff (1.26 V, -40 °C, bcs). The
tracking slice is in the core with vtrack held at its centre. The run ended in SIGNOFF OPEN for `pll` and SIGNOFF
PASS for `vco_core`, with every fault caught, in 56 minutes and 413.5 CPU minutes. The whole run of 3073a3c gave the same figures in 54 minutes and 400.7 CPU minutes. The whole run of 277fa8c, with each bench on its own runs and the bias's ib_track output loaded in every bench, took 58 minutes and 426.5 CPU minutes, and its rows differ from these by at most 0.2 in their printed units, but the amplitude loop's margin at tt reads 73.8 degrees. The source column says whether a figure comes from the
transistors, from the loop model on parameters that the same bench measured at that corner, or from the RTL. Against
the core before the slice (whole run of 4d22174) the drift window is now met both ways, the envelope settles within
100 ns at ff, and the amplitude loop's margin at tt rose from 27.4 to 72.7 degrees.

| Row | Limit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| Lowest band, lowest frequency (GHz) | at most 2.925 | 2.769 | 2.678 | 2.862 | bank | transistors | met |
| Highest band, highest frequency (GHz) | at least 3.075 | 3.276 | 3.192 | 3.357 | bank | transistors | met |
| Least overlap of adjacent bands (%) | at least 20 | 74.4 | 39.4 | 104.1 | bank | transistors | met |
| Largest voltage across an oscillator device (V) | at most 1.65 | 1.513 | 1.392 | 1.804 | bank | transistors | unmet at ff, pending |
| Envelope settling after a band change (ns) | at most 100 | 78.7 | 91.2 | 93.5 | bank | transistors | met |
| Holds whose envelope never settles | 0 | 0 | 0 | 3 | bank | transistors | unmet at ff, pending |
| Supply pushing at the lock point (MHz/V) | printed | 24.1 | 67.3 | 20.0 | bank | transistors | |
| Lock run on the divider cells, at the sweeps' lock point, from 3.0 GHz (MHz) | printed | -0.30 | -0.78 | 0.07 | bank | transistors | |
| Tracking curve's reach below f at vtrack's centre (MHz) | at least 62 | 18.53 | 19.51 | 15.21 | bank, tracking run | transistors | unmet, slice at a quarter size, pending |
| Tracking curve's reach above f at vtrack's centre (MHz) | at least 47 | 11.35 | 12.16 | 12.13 | bank, tracking run | transistors | unmet, pending |
| Fine gain Kv1 at vmid and tracking gain Kv2 at vtrack's centre (MHz/V) | printed | 125.4, -54.4 | 114.6, -56.7 | 124.1, -51.6 | bank, tracking run | transistors | |
| Amplitude loop crossover, worst of bands 0, 8 and 15 (MHz) | at least 13 | 18.62 | 8.36 | 37.24 | amploop | transistors | unmet at ss (band 15), pending |
| Amplitude loop phase margin, lesser of the broken loop and the closed run's ringing, worst of bands 0, 8 and 15 (degrees) | at least 45 | 72.68 | 99.3 | 10.49 | amploop | transistors | unmet at ff, pending |
| Cold-start lock time, band search and gain count included (µs) | at most 50 | 47.23 | 47.23 | 47.23 | model | model, on the logic's timeline | met |
| Closed-loop bandwidth, worst over the reach (MHz) | 1.4 to 2.6 | 1.02 | 0.53 | 0.83 | model | model | unmet, pending |
| Closed-loop peaking, worst over the reach (dB) | at most 1.5 | 1.38 | 1.90 | 1.90 | model | model | unmet at ss and ff, pending |
| Room between the reach and the ends of the band's curve (MHz) | at least 0 | -19.05 | -24.54 | -16.17 | model | model | unmet, pending |
| Integrated jitter, 10 kHz to 100 MHz, spread off (ps) | at most 1.5 (1.2 stretch) | 0.67 | 0.85 | 0.46 | model | model, an estimate | met |
| Spectral peak reduction, 100 kHz Gaussian (dB) | at least 15 | 16.16 | 16.19 | 16.17 | model | model | met |
| Reference spur at 125 MHz on 1.5 GHz (dBc) | at most -42 | -93.44 | -92.98 | -92.04 | spur | transistors with the measured gain | met |
| Reference spur, worst of 10 mismatch samples at tt (dBc) | at most -42 | -91.71 | | | spur | transistors | met |
| Oscillator frequency at the start of the closed loop, against 3.0 GHz (MHz) | printed | 0.01 | 0.06 | 0.13 | loop, transistor run | transistors | |
| Phase error at the start of the closed loop (ps) | at least 100 | 156.7 | 162.6 | 151.8 | loop, transistor run | transistors | met |
| Largest phase error, last 8 of 128 reference cycles (ps) | at most 50 | 12.9 | 17.3 | 10.9 | loop, settling run | PFD, pump and filter on transistors, oscillator and divider behavioural | met |
| Move of the phase error toward zero in 10 cycles (ps) | at least 0 | 76.1 | 62.1 | 54.9 | loop, transistor run | transistors | met |
| Model against transistors on the phase step, 10 cycles (% of the step) | at most 20 | 8.6 | 6.4 | 2.2 | loop, transistor run | both | met |
| Power of the analog blocks in lock (mW) | at most 40 at tt | 15.36 | | | loop, transistor run | transistors | met |
| Lock point inside the pump's window after -40 to 125 °C, both ways (V) | at least 0 | 0.158 | | | drift | transistors | met |
| Bandwidth at the other end of the temperature range, both ways (MHz) | 1.4 to 2.6 | 2.03 to 2.06 | | | drift | model on transistor curves | met |
| Peaking at the other end of the temperature range, both ways (dB) | at most 1.5 | 0.89 | | | drift | model on transistor curves | met |
| Oscillator phase noise at 1 MHz from 3 GHz (dBc/Hz) | at most -114, stretch | -113.62 | | | vconoise | transistors, an estimate | stretch, missed (R-36), pending |
| Held vctrl drift during the band search (mV) | at most 17 | 0.26 | 0.24 | 0.04 | hold | transistors | met |
| PFD flag cases read wrong | 0 | 0 | 0 | 0 | lockflag | transistors | met |
| Divider periods of the wrong length, p switched every cycle | 0 | 0 | 0 | 0 | mmd | transistors | met |
| Divider periods of the wrong length, driven through vco_buf from 0.8 of the least settled swing | 0 | 0 | 0 | 0 | divdrive | transistors | met |
| Fine counter states sampled wrong, 40 samples at a 3.6 GHz input | 0 | 0 | 0 | 0 | fcount | transistors | met |
| Tracking integrator's unity frequency (kHz) | 2.0 to 4.5 | 2.843 | 2.164 | 4.167 | track | transistors | met |
| Tracking integrator's offset, systematic and 3 sigma of 20 samples (mV) | at most 20 | 8.88 | 12.66 | 8.24 | track | transistors | met |
| Tracking integrator's frozen leakage at 125 °C (% of its tail) | at most 1 | | 0.352 | | track | transistors | met |
| Preset settling within 2 mV (µs) | at most 0.3 | 0.124 | 0.168 | 0.096 | track | transistors | met |
| Clamps, lowest and highest vtrack at full drive (V) | 0.1 to 1.1 | 0.124, 1.037 | 0.119, 0.981 | 0.131, 1.088 | track | transistors | met |
| Failed cases of the logic's benches and reset test | 0 | 0 | | | logic | RTL on Icarus, loops closed around the model | met |
| Cases run by the logic's benches | at least 6 | 30 | | | logic | RTL on Icarus | met |
| Setup slack after routing, worse of the slow and fast corners (ns) | at least 0 | 0.713 | | | flow, release run of a4c7563 | routed netlist in OpenSTA, 5 % derate | met |
| Hold slack after routing, worse of the slow and fast corners (ns) | at least 0 | 0.053 | | | flow, release run of a4c7563 | routed netlist in OpenSTA, 5 % derate | met |
| Detailed-routing violations | 0 | 0 | | | flow, release run of a4c7563 | router | met |

The flow rows come from `signoff run signoff/pll.toml --release` of a4c7563 in a clean clone with an empty HOME.
The flow has not changed since. It times the routed logic at the kit's slow (1.08 V, 125 °C) and fast (1.32 V,
-40 °C) Liberty corners with a 5 % derate, and p against the divider's window at ss and at ff. Setup slack is 0.713
and 1.362 ns, where p3 to the divider binds, and hold slack 0.197 and 0.053 ns.

**Release.** That release run ended in `SIGNOFF FAIL pll (not signed off)`, since a release excuses no open row, and
no release run has been made since. The rows open now are those of `signoff/pending`. The IP is therefore not
released.

The drift bench calibrates at -40 °C and runs at 125 °C, and the other way round, with vtrack held at its centre.
With the tracking slice in the core both temperatures choose band 7, whose lock point moves 0.27 V between them, and
both ways lock 0.16 to 0.17 V inside the pump's window. Before the slice a band locked 39 mV outside it (whole run of
4d22174). The tracking path's share of the drift comes with its closed loop.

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

The plots come from the run folders of the whole run of 7ee6f89 on the extracted core (`make plots RUNS=...`):
`benches/plot_model.py` on the `model` bench's folders at tt, ss and ff (the model on the parameters that each
measured), `benches/plot_lock.py` on the `loop` bench's folder at tt (both runs, each with the model started as it
was), `benches/plot_tuning.py` on the `bank` bench's folder at tt (the bands against vctrl, and the tracking curve
against vtrack with the reach rows' limits), `benches/jitter_budget.py` on the `model` bench's folders, drawn at the
corner with the most jitter, and `benches/plot_layout.py` on the GDS that `make layout` draws. The jitter budget of
`doc/jitter_budget.rst`, which the same script prints, is still that of the whole run of e0baf9f.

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
overlap 74.4, 40.1 and 103.9 %) and plants one layout fault, which LVS catches. The results table above is on that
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
unless each bit adds 1.6 to 2.4 times the bit below. `make pump_levels` reads each pump code's current at tt and fails
unless it lies within 10 % of 45 µA times (3 + code), and `python3 benches/track.py unity` reads the tracking
integrator's unity frequency at tt against the plan's 1.5 to 6 kHz. `make test` runs all three, and they catch the
planted bank, pump and track faults in seconds.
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
