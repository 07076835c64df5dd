ns_mux2_gdifb_1 trial, energy of an S fall from the supply alone and from every source

.param vdd=1.2
.param slew=0.0966n
.param ramp='slew/0.6'
.param load_x=20f
.param load_energy='load_x*vdd*vdd'
.temp 25
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include trial_cells.sp

VVDD VDD 0 'vdd'
VVSS VSS 0 0
VA0 A0 0 'vdd'
VA1 A1 0 0
VS S 0 pwl(0 'vdd' 1n 'vdd' '1n+ramp' 0)

Xmux X X_N A0 A1 S VDD VSS ns_mux2_gdifb_1_trial
Cx X 0 'load_x'
Cxn X_N 0 1f

.tran 1p 6n 0 5p

* energy delivered by each source, from just before the edge until X has settled
.meas tran energy_vdd integ par('-v(VDD)*i(VVDD)') from=0.9n to=6n
.meas tran energy_vss integ par('-v(VSS)*i(VVSS)') from=0.9n to=6n
.meas tran energy_a0 integ par('-v(A0)*i(VA0)') from=0.9n to=6n
.meas tran energy_a1 integ par('-v(A1)*i(VA1)') from=0.9n to=6n
.meas tran energy_s integ par('-v(S)*i(VS)') from=0.9n to=6n
.meas tran x_final find v(X) at=5.9n
.meas tran internal_supply_only param='energy_vdd + energy_vss - load_energy'
.meas tran internal_every_source param='energy_vdd + energy_vss + energy_a0 + energy_a1 + energy_s - load_energy'

.end
