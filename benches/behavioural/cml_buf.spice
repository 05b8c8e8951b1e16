* cml_buf stand-in, 0.45 V swing each side
.subckt cml_buf vdd vss inp inn outp outn ib
Rib ib vss 60k
Bp drivep vss v = v(vdd,vss) - 0.225*(1 - tanh((v(inp,vss) - v(inn,vss))/0.1))
Bn driven vss v = v(vdd,vss) - 0.225*(1 + tanh((v(inp,vss) - v(inn,vss))/0.1))
Rp drivep outp 300
Rn driven outn 300
.ends cml_buf
