* Multi-modulus divider, ratio 16 + p
* The kit cells are wiring only. A tie cell holds the last cell's mi high, and a buffer takes the
* first cell's mo, one clean rising edge a division cycle, out as fout.
.subckt mmd vdd vss fin p0 p1 p2 p3 fout
x0 vdd vss fin f0 p0 m1 m0 tspc23
x1 vdd vss f0 f1 p1 m2 m1 tspc23
x2 vdd vss f1 f2 p2 m3 m2 tspc23
x3 vdd vss f2 f3 p3 hi m3 tspc23
xhi hi vdd vss sg13g2_tiehi
xout fout m0 vdd vss sg13g2_buf_2
.ends
