ns_mux2_gdifb_1 trial, S fall to X rise with ideal and buffered data pins

.param vdd=1.08
.param slew=0.0966n
.param ramp='slew/0.6'
.temp 125
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include trial_cells.sp

VVDD VDD 0 'vdd'
VVSS VSS 0 0
VS S 0 pwl(0 'vdd' 1n 'vdd' '1n+ramp' 0)

* ideal data sources
VA0 A0 0 'vdd'
VA1 A1 0 0
Xideal10 X_ideal10 XN_ideal10 A0 A1 S VDD VSS ns_mux2_gdifb_1_trial
Xideal50 X_ideal50 XN_ideal50 A0 A1 S VDD VSS ns_mux2_gdifb_1_trial
Cx_ideal10 X_ideal10 0 10f
Cx_ideal50 X_ideal50 0 50f

* data held by sg13g2_buf_1, one pair per mux
Xbuf0_10 A0_buf10 VDD VDD VSS sg13g2_buf_1
Xbuf1_10 A1_buf10 VSS VDD VSS sg13g2_buf_1
Xbuf0_50 A0_buf50 VDD VDD VSS sg13g2_buf_1
Xbuf1_50 A1_buf50 VSS VDD VSS sg13g2_buf_1
Xbuffered10 X_buf10 XN_buf10 A0_buf10 A1_buf10 S VDD VSS ns_mux2_gdifb_1_trial
Xbuffered50 X_buf50 XN_buf50 A0_buf50 A1_buf50 S VDD VSS ns_mux2_gdifb_1_trial
Cx_buf10 X_buf10 0 10f
Cx_buf50 X_buf50 0 50f

Cxn_ideal10 XN_ideal10 0 1f
Cxn_ideal50 XN_ideal50 0 1f
Cxn_buf10 XN_buf10 0 1f
Cxn_buf50 XN_buf50 0 1f

.tran 1p 6n 0 5p

.meas tran delay_ideal_10f trig v(S) val='vdd/2' fall=1 targ v(X_ideal10) val='vdd/2' rise=1
.meas tran delay_ideal_50f trig v(S) val='vdd/2' fall=1 targ v(X_ideal50) val='vdd/2' rise=1
.meas tran delay_buf_10f trig v(S) val='vdd/2' fall=1 targ v(X_buf10) val='vdd/2' rise=1
.meas tran delay_buf_50f trig v(S) val='vdd/2' fall=1 targ v(X_buf50) val='vdd/2' rise=1
.meas tran a0_buffered_min_50f min v(A0_buf50) from=1n to=6n
.meas tran error_10f param='100*(delay_buf_10f - delay_ideal_10f)/delay_ideal_10f'
.meas tran error_50f param='100*(delay_buf_50f - delay_ideal_50f)/delay_ideal_50f'

.end
