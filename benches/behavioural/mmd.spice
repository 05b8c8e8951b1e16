* mmd stand-in, 16 + p
.subckt mmd vdd vss fin p0 p1 p2 p3 fout

* inputs, counted on falling edges, load value is the inverted p
Bfin finn vss v = 1 - v(fin,vss)/v(vdd,vss)
Bl0 l0n vss v = 1 - v(p0,vss)/v(vdd,vss)
Bl1 l1n vss v = 1 - v(p1,vss)/v(vdd,vss)
Bl2 l2n vss v = 1 - v(p2,vss)/v(vdd,vss)
Bl3 l3n vss v = 1 - v(p3,vss)/v(vdd,vss)
Ain [finn l0n l1n l2n l3n] [clk l0 l1 l2 l3] mmd_adc

* Counts from 15 - p up to 30 and loads again, which is 16 + p states.
Ac1 [q0 q1] c1 mmd_and
Ac2 [q0 q1 q2] c2 mmd_and
Ac3 [q0 q1 q2 q3] c3 mmd_and
Atc [nq0 q1 q2 q3 q4] tc mmd_and
Antc tc ntc mmd_inv
Ax1 [q1 q0] t1 mmd_xor
Ax2 [q2 c1] t2 mmd_xor
Ax3 [q3 c2] t3 mmd_xor
Ax4 [q4 c3] t4 mmd_xor

Al0 [tc l0] a0 mmd_and
Ak0 [ntc nq0] b0 mmd_and
Am0 [a0 b0] d0 mmd_or
Al1 [tc l1] a1 mmd_and
Ak1 [ntc t1] b1 mmd_and
Am1 [a1 b1] d1 mmd_or
Al2 [tc l2] a2 mmd_and
Ak2 [ntc t2] b2 mmd_and
Am2 [a2 b2] d2 mmd_or
Al3 [tc l3] a3 mmd_and
Ak3 [ntc t3] b3 mmd_and
Am3 [a3 b3] d3 mmd_or
Ak4 [ntc t4] d4 mmd_and

Aq0 d0 clk null null q0 nq0 mmd_dff
Aq1 d1 clk null null q1 nq1 mmd_dff
Aq2 d2 clk null null q2 nq2 mmd_dff
Aq3 d3 clk null null q3 nq3 mmd_dff
Aq4 d4 clk null null q4 nq4 mmd_dff

* output
* The digital edges sit on the time grid, so the rising edge of fout is taken from fin itself
* (the one fin pulse of state 16), and bit 4 delayed holds it high for the rest of the cycle.
Aw [q4 nq3 nq2 nq1 nq0] window mmd_and
Ahold q4 q4late mmd_late
Aout [window q4late] [windowo q4lateo] mmd_dac
Bout fout vss v = v(vdd,vss)*max(v(windowo,vss)*max(0, min(1, v(fin,vss)/v(vdd,vss))), v(q4lateo,vss))

.model mmd_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model mmd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model mmd_dff d_dff(clk_delay=30p rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model mmd_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model mmd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model mmd_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model mmd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model mmd_late d_buffer(rise_delay=200p fall_delay=1e-12)
.ends mmd
