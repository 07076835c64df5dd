* a model library that is not on this machine
.lib 'nokit/libs.tech/ngspice/models/cornerMOSlv.lib' mos_ss
.temp 125
.param vdd=1.08
