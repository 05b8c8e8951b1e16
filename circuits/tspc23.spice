* TSPC 2/3 cell of the multi-modulus divider
* Every flip-flop output is high for at most one cycle and never holds a high level across an edge,
* where a TSPC output stage glitches low and could clock the next cell twice.
* mi is sampled at the edge that raises fout, while the next cell's mo still holds its old value.
* Junction areas and perimeters come from w and ng in the device model.
.subckt tspc23 vdd vss fin fout p mi mo
* state flip-flop, fb+ = nor(fb, sw)
XA1 na1 sw vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; three-high stack charges xa in half a 3.6 GHz cycle at ss
XA2 na2 fb na1 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; as XA1
XA3 xa fin na2 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; as XA1
XA4 xa fb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; single device outruns the stack
XA5 xa sw vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as XA4
XA6 ya fin vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ; precharge within half a cycle
XA7 ya xa ka vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ; fast evaluate, sets clock to output
XA8 ka fin vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ; as XA7
XA9 fb ya vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; drives both inverters and the input stage
XA10 fb fin la vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as XA9
XA11 la ya vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as XA9
* swallow flip-flop, sw+ = nor(f, q) with q = nand(mi, p)
XB1 nb1 q vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ; three-high stack, xb must rise in the second half of the cycle
XB2 nb2 f nb1 vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ; as XB1
XB3 xb fin nb2 vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ; as XB1
XB4 xb f vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load on f
XB5 xb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as XB4
XB6 yb fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge within half a cycle
XB7 yb xb kb vss sg13_lv_nmos w=1u l=0.13u ng=1 ; evaluate, drives only the output stage
XB8 kb fin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XB7
XB9 sw yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; sw reaches the state stage within the cycle
XB10 sw fin lb vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XB9
XB11 lb yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XB9
* modulus flip-flop, mo+ = nor(f, mib)
XC1 nc1 mib vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; three-high stack, xc must rise in the second half of the cycle
XC2 nc2 f nc1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; as XC1
XC3 xc fin nc2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; as XC1
XC4 xc f vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load on f
XC5 xc mib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as XC4
XC6 yc fin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge within half a cycle
XC7 yc xc kc vss sg13_lv_nmos w=1u l=0.13u ng=1 ; evaluate, drives only the output stage
XC8 kc fin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XC7
XC9 mo yc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; first cell's mo drives the output buffer
XC10 mo fin lc vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XC9
XC11 lc yc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XC9
* state for the input stages
XD1 f fb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; drives two stacks within a quarter cycle
XD2 f fb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; as XD1
* output to the next cell
XD3 fout fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; about 30 fF of next-cell clock
XD4 fout fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as XD3
* static inputs, settled long before they are sampled
XD5 mib mi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; small load on the next cell's mo
XD6 mib mi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as XD5
XD7 q p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; small load on the programming bit
XD8 q p nq vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as XD7
XD9 q mi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as XD7
XD10 nq mi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as XD7
* wire
Cw1 fout vss 3f
* wire
Cw2 mo vss 2f
.ends
