* a filter whose vmid port is not yet driven, and another block that uses a net of that name
.subckt lf vdd vss vctrl_cp vctrl hold shift vmid
XR1 vctrl_cp zero vss rppd w=2u l=53.9u b=0 ; vmid is only named in this comment
* vmid not yet drawn
XC3 vctrl vss cap_cmim w=32.4u l=32.4u
.ends lf
.subckt other vdd vss vmid
XR vmid vss vss rppd w=1u l=10u b=0
.ends other
