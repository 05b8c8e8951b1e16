* pfd stand-in
.subckt pfd vdd vss ref fb hold up upb dn dnb late early

* inputs
Bref refn vss v = v(ref,vss)/v(vdd,vss)
Bfb fbn vss v = v(fb,vss)/v(vdd,vss)
Bhold holdn vss v = v(hold,vss)/v(vdd,vss)
Aref [refn fbn holdn] [refd fbd holdd] pfd_adc

* tristate core, 150 ps reset delay
Aone one pfd_one
Aup one refd null rst upd upbd pfd_dff
Adn one fbd null rst dnd dnbd pfd_dff
Aboth [upd dnd] both pfd_and
Arst [both holdd] rst pfd_or

* lock flags, sampled 1.5 ns after each edge
Arefl refd refl pfd_sample
Afbl fbd fbl pfd_sample
Alate upd refl null null lated null pfd_dff
Aearly dnd fbl null null earlyd null pfd_dff

* outputs
Aout [upd upbd dnd dnbd lated earlyd] [upo upbo dno dnbo lateo earlyo] pfd_dac
Bup up vss v = v(upo,vss)*v(vdd,vss)
Bupb upb vss v = v(upbo,vss)*v(vdd,vss)
Bdn dn vss v = v(dno,vss)*v(vdd,vss)
Bdnb dnb vss v = v(dnbo,vss)*v(vdd,vss)
Blate late vss v = v(lateo,vss)*v(vdd,vss)
Bearly early vss v = v(earlyo,vss)*v(vdd,vss)

.model pfd_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model pfd_one d_pullup(load=1e-15)
.model pfd_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_and d_and(rise_delay=150p fall_delay=1e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_sample d_buffer(rise_delay=1.5n fall_delay=1.5n)
.ends pfd
