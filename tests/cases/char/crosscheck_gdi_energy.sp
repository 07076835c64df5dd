ns_mux2i_gdi_1 energy from A0 over the window that the Liberty states
.lib '@models@' @section@
.include '@netlist@'
.temp @temperature@

* A0 falls with A1 = 1 and S = 0: Y rises behind the degraded node
vvdd_rise vdd_rise 0 @vdd@
va0_rise a0_rise 0 pwl(0 @vdd@ 1n @vdd@ @ramp_end@n 0)
va1_rise a1_rise 0 @vdd@
vs_rise s_rise 0 0
xrise y_rise a0_rise a1_rise s_rise vdd_rise 0 ns_mux2i_gdi_1
cload_rise y_rise 0 @load@p

* A0 rises with A1 = 0 and S = 0: Y falls
vvdd_fall vdd_fall 0 @vdd@
va0_fall a0_fall 0 pwl(0 0 1n 0 @ramp_end@n @vdd@)
va1_fall a1_fall 0 0
vs_fall s_fall 0 0
xfall y_fall a0_fall a1_fall s_fall vdd_fall 0 ns_mux2i_gdi_1
cload_fall y_fall 0 @load@p

* the two end states, held for their leakage
vvdd_low vdd_low 0 @vdd@
xlow y_low 0 a1_low 0 vdd_low 0 ns_mux2i_gdi_1
va1_low a1_low 0 @vdd@
vvdd_high vdd_high 0 @vdd@
xhigh y_high a0_high 0 0 vdd_high 0 ns_mux2i_gdi_1
va0_high a0_high 0 @vdd@

.tran 1p @stop@n 0 2p

.meas tran rise_charge integ i(vvdd_rise) from=1n to=@window_end@n
.meas tran fall_charge integ i(vvdd_fall) from=1n to=@window_end@n
.meas tran rise_start find i(vvdd_rise) at=0.5n
.meas tran fall_start find i(vvdd_fall) at=0.5n
.meas tran low_current find i(vvdd_low) at=0.5n
.meas tran high_current find i(vvdd_high) at=0.5n
.end
