# pyrspreadclock

pyrspreadclock is a spread-spectrum LC clock generator, hard IP for a network-switch ASIC on IHP SG13G2. It locks a
3.0 GHz differential PMOS Colpitts oscillator to a 125 MHz reference and divides it by two into a 1.5 GHz CML fabric
clock, with an optional 0.5 % triangular down-spread from a MASH 1-1-1 modulator. Everything runs from one 1.2 V
supply (±5 %, -40 to 125 °C) on sg13_lv devices.

The oscillator uses coils as the current sources of its PMOS pair and a MOS varactor as one of the two feedback
capacitors of each half, so the swing at the gates exceeds the supply. An amplitude limit moves the pair's gate bias
so that no device terminal pair exceeds 1.5 V, and holds the pair off until enable, then releases it by a slow ramp.

```
 ref ─► buffer ─► pfd ─up/dn─► cp ─► lf ──vctrl──► vco (Colpitts, 4-bit bank, amplitude limit, buffer)
                   ▲            ▲     ▲ hold              ▲ band[3:0]              │ ck          │ ckb
                   │ fb         │     │                   │                        ▼             ▼
                   └────────────┼─────┼──── fdiv ◄── mmd 4 × tspc23 (16 + p)     div2 ─► cml_buf ─► out_p, out_n
                                │     │                   ▲ p[3:0]
                          bias_cgm    pll_ctrl: sequencer, band search, lock detect, registers, mash111
```

## Results

Every figure below comes from one whole `signoff run signoff/pll.toml` in a clean clone, on the schematics in
ngspice (no layout is drawn yet), at tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, resistors and capacitors wcs) and ff
(1.26 V, -40 °C, bcs). Nothing here comes from the loop model, which is not built yet.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Lowest band, lowest frequency | at most 2.925 GHz | 2.772 | 2.683 | 2.863 | bank | met |
| Highest band, highest frequency | at least 3.075 GHz | 3.323 | 3.246 | 3.361 | bank | met |
| Least overlap of adjacent bands | at least 20 % | 82.1 | 62.3 | -100 | bank | unmet at ff, pending |
| Largest voltage across an oscillator device | at most 1.65 V | 1.726 | 1.550 | 2.046 | bank | unmet at tt and ff, pending |
| Phase error at the start of the closed loop | at least 100 ps | 154.5 | 160.3 | 149.5 | loop | met |
| Largest phase error, last 8 of 64 reference cycles | at most 50 ps | 18.3 | 12.9 | 115.6 | loop | met at tt and ss, unmet at ff, pending |
| Power of the analog blocks in lock | at most 40 mW at tt | 12.05 | 10.47 | 13.12 | loop | met |
| Held vctrl drift during the band search | at most 17 mV | 0.44 | 0.33 | 0.47 | hold | met |
| PFD flag cases read wrong | 0 | 0 | 0 | 0 | lockflag | met |
| Divider periods of the wrong length, p switched every cycle | 0 | 0 | 0 | 0 | mmd | met |

The loop starts from the band that a search at vdd/2 picks at that corner (8, 5 and 11) with vctrl preset at the
band's lock point and the feedback edge 150 ps late. The oscillator gain at that point is 161, 132 and 107 MHz/V.
The bandwidth, peaking, jitter, lock time, peak reduction, spur, phase noise, agreement, logic and flow rows have no
bench yet and stand in `signoff/pending`.

![Tuning curves](doc/plots/tuning.png)
![Lock transient](doc/plots/lock.png)

Both plots come from the same run at tt: `benches/plot_tuning.py` on the `bank` bench's folder and
`benches/plot_lock.py` on the `loop` bench's folder.

## Blocks

| Cell | File | Function |
|---|---|---|
| bias_cgm | circuits/bias_cgm.spice | constant-gm reference with start-up, 10 µA to the pump, amplitude limit and CML buffer |
| pfd | circuits/pfd.spice | tristate PFD of kit flip-flops, reset delay, `hold`, and the `late` and `early` flags |
| cp | circuits/cp.spice | current-steering pump, 180 µA from a V/R reference, dummy branch held by a unity-gain OTA |
| lf | circuits/lf.spice | third-order passive filter in rppd and cap_cmim, hold switch to mid-rail |
| vco_core | circuits/vco_core.spice | PMOS Colpitts pair, feedback capacitors, varactors, 4-bit switched cap_cmim bank |
| coil_pi | circuits/coil_pi.spice | pi model of a coil, Q about 11 at 3 GHz |
| vco_amp | circuits/vco_amp.spice | peak detector and error amplifier on the gate bias, held off and ramped at enable |
| vco_buf | circuits/vco_buf.spice | AC-coupled self-biased inverters from the tank to 3 GHz CMOS |
| tspc23 | circuits/tspc23.spice | TSPC 2/3 cell of the multi-modulus divider |
| div2 | circuits/div2.spice | TSPC divide-by-2 with both phases |
| cml_buf | circuits/cml_buf.spice | CML output buffer into 150 fF each side |
| vco, mmd, pll | circuits/ | parents that only wire the leaves |
| mash111 | rtl/mash111.sv | MASH 1-1-1 modulator, idles at p = 8 with spread off |

Band bit 1 closes its switch, adds capacitance and lowers the frequency. With spread off, p is 8 and the feedback
ratio is 24.

## Sign-off and tests

The project's sign-off is the `signoff` command, which must be installed on the machine (`signoff help`). Its last line
is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items in `signoff/pending`, which also lists every part of the specification that is not built yet.

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, these two commands install what is missing and run:

| Command | What it runs |
|---|---|
| `make test` | pytest: the measurement code's known answers and the cocotb bench of `mash111` on Icarus |
| `make signoff` | `signoff run signoff/pll.toml`, whole, at tt, ss and ff, then prints `signoff/pending` |

`make steps` reruns the decks that closed the loop one block at a time at tt, and `make bank` and `make loop` run one
bench at tt while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, leaves and parents |
| benches/ | command benches, behavioural stand-ins, the decks of the loop's closure |
| rtl/, tb/ | SystemVerilog and its cocotb bench |
| model/ | bit-exact model of the modulator |
| measure/ | waveform measurements |
| signoff/ | configuration, locked limits, open items |
| tests/ | pytest, planted faults |
| doc/ | design review, design notes, plots |
