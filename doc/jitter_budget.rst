Jitter budget
=============

The output's random jitter is the phase noise of the loop's device sources, each shaped by the loop on its way to
the 1.5 GHz output. The specification integrates it from 10 kHz to 100 MHz with spread off. The loop holds the 3 GHz
oscillator at 24 times the 125 MHz reference and div2 halves its phase. A source at the PFD's inputs therefore
reaches the output 12 times larger in phase below the loop's bandwidth and fades above it. The oscillator's own
noise is what the loop leaves above its bandwidth. On the parameters of the whole run of e0baf9f (see the budget
below) the model's closed-loop bandwidth at the lock point is 2.06, 1.84 and 2.23 MHz at tt, ss and ff. The
bandwidth row takes the worst over the band's whole reach, 1.10, 0.58 and 0.79 MHz in the same run, and is
pending. At tt the filter's zero lies at 162 kHz and its poles at 3.8 and 39 MHz, and the oscillator's gain rises
from its settled to its frozen value above the amplitude loop's bandwidth of 29 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - Where it enters
     - Shape at the output
     - Measured by
   * - Reference buffer
     - edge of the kit buffer into the PFD's reference flip-flop
     - low pass, 12 times in band
     - ``.noise`` at the buffer's switching point, over its slew
   * - Pump, white and flicker
     - current into the filter while both sources conduct in the reset pulse, so its density is scaled by the
       pulse's share of the cycle
     - low pass, through the filter's impedance, the oscillator's gain and its integration
     - ``.noise`` of the pump with both sources on, its floor and flicker corner
   * - Filter R1 and R3
     - thermal voltage 4kTR in series with each resistor
     - band pass around the bandwidth
     - the filter's values fitted to an AC run
   * - Oscillator
     - the tank's phase
     - high pass, 1/(1 + L)
     - ISF from charge kicks and ``.noise`` at 16 phases of the cycle, at the lock point
   * - Divider buffer
     - edge of the divider's output buffer into the PFD's feedback flip-flop
     - as the reference
     - as the reference
   * - Quantisation, spread on
     - the MASH 1-1-1's error on the ratio, once each 125 MHz ``clk_div`` cycle
     - as the reference, on a density that rises 40 dB a decade
     - formula below

The ratio's error is (1 - z^-1)^3 of a white error of 1/12 cycle², and the divider's edge moves by its running sum.
Referred to the oscillator, its two sidebands are (2π)²/(12 f_ref) (2 sin(π f/f_ref))^4 rad²/Hz, which the loop
passes through its normalised closed-loop transfer. ``model/noise.py`` gives it at the divider's output
(``quantisation_rad2_hz``, one-sided and divided by 24²) and at the output (``quantisation``), outside the sources
of the spread-off row.

Budget
------

The model on the parameters of the whole run of e0baf9f, with ``vco_core`` extracted from its drawing and every
other block as its schematic, read by ``benches/jitter_budget.py`` from the model bench's folders at tt, ss and ff.
Every figure is an estimate from device noise, since ngspice has no periodic noise analysis. Each source's rms
jitter is integrated from 10 kHz to 100 MHz at the 1.5 GHz output. Independent sources add in power, so each share
is of the squared total. The totals equal the ``jitter_ps`` that the model bench printed in that run.

.. list-table::
   :header-rows: 1

   * - Source
     - tt (ps)
     - tt share (%)
     - ss (ps)
     - ss share (%)
     - ff (ps)
     - ff share (%)
   * - Reference buffer
     - 0.0063
     - 0.0
     - 0.0081
     - 0.0
     - 0.0056
     - 0.0
   * - Pump, white
     - 0.5566
     - 68.9
     - 0.7216
     - 70.2
     - 0.4197
     - 67.1
   * - Pump, flicker
     - 0.2688
     - 16.1
     - 0.3134
     - 13.2
     - 0.2230
     - 18.9
   * - Filter R1
     - 0.0686
     - 1.0
     - 0.0815
     - 0.9
     - 0.0676
     - 1.7
   * - Filter R3
     - 0.0494
     - 0.5
     - 0.0590
     - 0.5
     - 0.0484
     - 0.9
   * - Oscillator
     - 0.2454
     - 13.4
     - 0.3363
     - 15.2
     - 0.1722
     - 11.3
   * - Divider buffer
     - 0.0064
     - 0.0
     - 0.0082
     - 0.0
     - 0.0057
     - 0.0
   * - Total, spread off
     - 0.6705
     - 100
     - 0.8615
     - 100
     - 0.5124
     - 100
   * - Limit at the worst corner, spread off
     - 1.5 (1.2 stretch)
     -
     - 1.5 (1.2 stretch)
     -
     - 1.5 (1.2 stretch)
     -
   * - Quantisation, spread on
     - 0.9913
     -
     - 0.6978
     -
     - 1.2739
     -
   * - Total, spread on
     - 1.1967
     -
     - 1.1087
     -
     - 1.3731
     -

The pump sets the jitter. Its two lines carry 85, 83 and 86 % of the power at tt, ss and ff, the oscillator 11 to
15 %, the filter's resistors 1.4 to 2.6 % and the two buffers nothing that shows. The worst corner is ss, at 0.86 ps
against the limit of 1.5 ps and the stretch of 1.2 ps, both met. Its reset pulse is the longest, 543 ps against 388
ps at tt and 283 ps at ff, so the pump's noise flows for 6.8 % of the cycle against 4.9 and 3.5 %.

.. image:: plots/phase_noise.png

Output phase noise by source at ss, the corner with the most jitter, from the same run and script. The in-band
plateau near -110 dBc/Hz is the pump's floor, its flicker rises below 100 kHz, the oscillator takes over above
12 MHz, and the dashed quantisation with spread on lies above the spread-off total from 4 MHz.

With spread on the modulator adds 0.99, 0.70 and 1.27 ps at tt, ss and ff, 95 % of its power between 3 and 60 MHz (by
hand on the script's densities). There the filter's poles and the frozen gain above the amplitude loop leave its rising
density little damped. The totals with spread on read 1.20, 1.11 and 1.37 ps. The specification's row is spread off, so
they gate nothing, but at ff the total with spread on lies above the stretch of 1.2 ps. The figures are at the lock
point of the ratio of 24, the top of the triangle, where the band's gain is highest. Toward the bottom they fall to
0.70, 0.58 and 0.93 ps. At ss the bottom of the spread lies below the band's measured curve (the reach row,
pending), so that corner's figure stops at the curve's end.

The quantisation line is the loop's linear transfer. The script also runs the sampled model with the modulator at a
constant ratio of 23.97 for 16,384 cycles through the pump's pulses. From 100 kHz to 62.5 MHz it gives 0.936, 0.663 and
1.251 ps against 0.921, 0.664 and 1.172 ps from the formula. At ff the pump's up and down currents in the bench's
parameters differ by 0.25 %, which folds some of the modulator's noise into the band, and the sampled figure is 7 %
higher.

What the budget leaves out
--------------------------

- Supply noise. The model has no supply source. The oscillator has its own pin, ``vdd_osc``, and its pushing at the
  lock point is 21.6 MHz/V at tt (bank bench, whole run of 4d22174).
- The PFD's own flip-flops and reset gate. The pump's noise is read with both sources held on by tie cells, and the
  buffers' floors have the flip-flops as their load only. Their timing noise would enter as the reference's does.
- The divider's cells. Its floor is that of its output buffer with the input held at the switching point.
- div2 and the CML buffer after the loop, whose edge noise reaches the output unshaped.
- The oscillator's common-mode noise at the centre tap, from the amplitude loop and its bias. The charge kicks that
  read the ISF are differential.
- The reference source itself, outside the IP. It enters as the reference buffer does.
- Deterministic jitter, the reference spur and the triangle's own phase excursion with spread on.
- Images above half the reference. The model takes the pump's, buffers' and modulator's noise as continuous up to
  100 MHz. Above 62.5 MHz the quantisation line holds under 4 % of its power (by hand on the script's densities).

The model scales the pump's whole density by the share of the cycle that the reset pulse takes, which holds for noise
much wider than the pulse. The pump's flicker, and any noise of its bias slower than the reference, is the same in
each pulse and passes with the square of that share, so the pump's lines are upper bounds. With the flicker line
scaled once more by the pulse's share, by hand on the same parameters, the total at ss reads 0.81 ps.

The oscillator line is the model bench's own estimate at the lock point, -111.9 dBc/Hz at 1 MHz from 3 GHz at tt
(band 9, 0.50 V). The ``vconoise`` bench read -119.4 dBc/Hz in the same run, at vdd/2 in the band of its own search.
The budget takes the model bench's figure.
