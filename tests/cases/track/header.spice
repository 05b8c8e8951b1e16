.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.option seed=1
.temp 125
.param vdd=1.14
