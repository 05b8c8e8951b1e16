* div2 stand-in
.subckt div2 vdd vss ck q qb
Bck ckn vss v = v(ck,vss)/v(vdd,vss)
Ack [ckn] [ckd] div2_adc
Atoggle qbd ckd null null qd qbd div2_dff
Aout [qd qbd] [qo qbo] div2_dac
Bq q vss v = v(qo,vss)*v(vdd,vss)
Bqb qb vss v = v(qbo,vss)*v(vdd,vss)
.model div2_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model div2_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model div2_dff d_dff(clk_delay=30p rise_delay=1e-12 fall_delay=1e-12 ic=0)
.ends div2
