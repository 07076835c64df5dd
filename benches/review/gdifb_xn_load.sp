ns_mux2_gdifb_1 trial, A0 fall to X fall against the load on X_N

.param vdd=1.08
.param slew=0.0966n
.param ramp='slew/0.6'
.param load_x=10f
.temp 125
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss
.include trial_cells.sp

VVDD VDD 0 'vdd'
VVSS VSS 0 0
VS S 0 0
VA1 A1 0 0
* slew is the kit's 20% to 80% index point, so the full ramp is slew/0.6
VA0 A0 0 pwl(0 'vdd' 1n 'vdd' '1n+ramp' 0)

Xlight X_light XN_light A0 A1 S VDD VSS ns_mux2_gdifb_1_trial
Cx_light X_light 0 'load_x'
Cxn_light XN_light 0 1f

Xheavy X_heavy XN_heavy A0 A1 S VDD VSS ns_mux2_gdifb_1_trial
Cx_heavy X_heavy 0 'load_x'
Cxn_heavy XN_heavy 0 50f

.tran 1p 6n 0 5p

.meas tran delay_x_fall_xn1f trig v(A0) val='vdd/2' fall=1 targ v(X_light) val='vdd/2' fall=1
.meas tran delay_x_fall_xn50f trig v(A0) val='vdd/2' fall=1 targ v(X_heavy) val='vdd/2' fall=1
.meas tran delay_xn_rise_xn1f trig v(A0) val='vdd/2' fall=1 targ v(XN_light) val='vdd/2' rise=1
.meas tran delay_xn_rise_xn50f trig v(A0) val='vdd/2' fall=1 targ v(XN_heavy) val='vdd/2' rise=1
.meas tran x_low_xn1f find v(X_light) at=5.9n
.meas tran x_low_xn50f find v(X_heavy) at=5.9n
.meas tran delay_x_fall_increase param='100*(delay_x_fall_xn50f - delay_x_fall_xn1f)/delay_x_fall_xn1f'

.end
