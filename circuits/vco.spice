* Oscillator, core with its coils, amplitude limit and buffer
.subckt vco vdd vss en vctrl vtrack band0 band1 band2 band3 ib ck ckb
Xcore vdd vss g_p g_n s_p s_n vctrl vtrack vbias band0 band1 band2 band3 vco_core
* The pair's NWell is tied to its source x, 640.8 um2 and 104.2 um a side as drawn, and its junction to the
* substrate loads x with about 70 fF. The sign-off takes no kit diode in the cell's own netlists, so it sits here,
* on the core's inner nets.
XDWP xcore.x_p vss ddnwpsub ab=640.8p pb=104.2u
XDWN xcore.x_n vss ddnwpsub ab=640.8p pb=104.2u
* source coils, 10 nH, 190 ohm at 3 GHz against about 1.6 pF on the source
Xlsp vdd s_p vss coil_pi l=10n
Xlsn vdd s_n vss coil_pi l=10n
* tank coil in two halves, centre tap at vbias; 2.5 nH a half with Q 11.6 gives about 550 ohm a side
Xltp g_p vbias vss coil_pi l=2.5n
Xltn vbias g_n vss coil_pi l=2.5n
Xamp vdd vss en g_p g_n vbias ib vco_amp
Xbuf vdd vss g_p g_n ck ckb vco_buf
.ends vco
