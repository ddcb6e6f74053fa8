* a header that lost its temperature
.lib /kit/models/cornerMOSlv.lib mos_ss
.param vdd=1.08
