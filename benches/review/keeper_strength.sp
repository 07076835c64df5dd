ns_keep_1 trial, keeper current against ns_tbuf_2 drive with the line at vdd/2

.param vdd=1.08
.temp 125
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss
.include trial_cells.sp

VVDD VDD 0 'vdd'
VVSS VSS 0 0

* intended keeper, loop closed and gate forced to each rail
Xkeep_closed z_closed f_closed VDD VSS ns_keep_1_trial
Xkeep_high z_high VDD VDD VSS ns_keep_1_trial
Xkeep_low z_low VSS VDD VSS ns_keep_1_trial
Vz_closed z_closed 0 'vdd/2'
Vz_high z_high 0 'vdd/2'
Vz_low z_low 0 'vdd/2'

* fault keeper_too_strong
Xstrong_closed zs_closed fs_closed VDD VSS ns_keep_1_strong
Xstrong_high zs_high VDD VDD VSS ns_keep_1_strong
Xstrong_low zs_low VSS VDD VSS ns_keep_1_strong
Vzs_closed zs_closed 0 'vdd/2'
Vzs_high zs_high 0 'vdd/2'
Vzs_low zs_low 0 'vdd/2'

* opposing driver in each direction
Xdrive_up zd_up VDD VSS VDD VSS ns_tbuf_2_trial
Xdrive_down zd_down VSS VSS VDD VSS ns_tbuf_2_trial
Vzd_up zd_up 0 'vdd/2'
Vzd_down zd_down 0 'vdd/2'

.tran 10p 1n

* source current is positive when the cell pushes current into the line
.meas tran f_closed find v(f_closed) at=0.9n
.meas tran fs_closed find v(fs_closed) at=0.9n
.meas tran i_keep_closed find i(vz_closed) at=0.9n
.meas tran i_keep_down find par('-i(vz_high)') at=0.9n
.meas tran i_keep_up find i(vz_low) at=0.9n
.meas tran i_strong_closed find i(vzs_closed) at=0.9n
.meas tran i_strong_down find par('-i(vzs_high)') at=0.9n
.meas tran i_strong_up find i(vzs_low) at=0.9n
.meas tran i_drive_up find i(vzd_up) at=0.9n
.meas tran i_drive_down find par('-i(vzd_down)') at=0.9n

* a keeper pushing up is opposed by the pull-down stack and the reverse
.meas tran ratio_keep_closed param='abs(i_keep_closed)/(i_keep_closed > 0 ? i_drive_down : i_drive_up)'
.meas tran ratio_keep_down param='i_keep_down/i_drive_up'
.meas tran ratio_keep_up param='i_keep_up/i_drive_down'
.meas tran ratio_keep_forced param='max(ratio_keep_down, ratio_keep_up)'
.meas tran ratio_strong_closed param='abs(i_strong_closed)/(i_strong_closed > 0 ? i_drive_down : i_drive_up)'
.meas tran ratio_strong_down param='i_strong_down/i_drive_up'
.meas tran ratio_strong_up param='i_strong_up/i_drive_down'
.meas tran ratio_strong_forced param='max(ratio_strong_down, ratio_strong_up)'

.end
