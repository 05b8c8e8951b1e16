* Constant-gm bias, 10 uA from each PMOS output
.subckt bias_cgm vdd vss en ib_cp ib_amp ib_cml ib_track

* enable inverter
XMIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; logic drive, no current
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic drive, no current

* beta multiplier core, 10 uA a branch
XMN1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=2 ; unit device, long for matching to XMN2
XMN2 pbias nbias src vss sg13_lv_nmos w=8u l=2u ng=8 ; four units, K = 4
XRS src vss vss rppd w=1u l=46u b=0 ; sets 10 uA at tt, about 12 kOhm
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; Vsg about 0.65 V at 10 uA, long for output resistance
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; same as XMP1
XCP vdd pbias cap_cmim w=18u l=18u ; about 0.5 pF, quiets pbias against output kicks

* outputs
XMPO1 ib_cp pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; copy of XMP2, 10 uA
XMPO2 ib_amp pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; copy of XMP2, 10 uA
XMPO3 ib_cml pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; copy of XMP2, 10 uA
XMPO4 ib_track pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; copy of XMP2, 10 uA

* start-up
XMS1 kick enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; weak pull-up, well under 1 uA
XMS2 kick nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; holds kick low once the core runs
XMS3 pbias kick vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; pulls pbias down until nbias rises

* off state
XMD1 pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; switch, pbias to vdd
XMD2 nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, nbias to vss
XMD3 kick enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; switch, start-up off

* wire
Cw1 ib_cp vss 10f
* wire
Cw2 ib_amp vss 10f
* wire
Cw3 ib_cml vss 10f
* wire
Cw5 ib_track vss 10f
* wire
Cw4 pbias vss 2f
.ends bias_cgm
