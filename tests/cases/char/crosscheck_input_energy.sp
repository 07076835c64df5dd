ns_mux2i_gdi_1 energy of an input edge that leaves Y still
.lib '@models@' @section@
.include '@netlist@'
.temp @temperature@

* the pin rises from the start state
vvdd_rise vdd_rise 0 @vdd@
va0_rise a0_rise 0 @a0_rise@
va1_rise a1_rise 0 @a1_rise@
vs_rise s_rise 0 @s_rise@
xrise y_rise a0_rise a1_rise s_rise vdd_rise 0 ns_mux2i_gdi_1
cload_rise y_rise 0 1f

* the pin falls from the end state
vvdd_fall vdd_fall 0 @vdd@
va0_fall a0_fall 0 @a0_fall@
va1_fall a1_fall 0 @a1_fall@
vs_fall s_fall 0 @s_fall@
xfall y_fall a0_fall a1_fall s_fall vdd_fall 0 ns_mux2i_gdi_1
cload_fall y_fall 0 1f

* charge from each VDD on 1 pF, so v(q_rise) in volts is the charge in pC
f_rise 0 q_rise vvdd_rise -1
c_rise q_rise 0 1p
r_rise q_rise 0 1e15
f_fall 0 q_fall vvdd_fall -1
c_fall q_fall 0 1p
r_fall q_fall 0 1e15
.ic v(q_rise)=0 v(q_fall)=0

.tran 1p @stop@n 0 1p

.meas tran rise_before find v(q_rise) at=@edge@n
.meas tran rise_after find v(q_rise) at=@window_end@n
.meas tran fall_before find v(q_fall) at=@edge@n
.meas tran fall_after find v(q_fall) at=@window_end@n
.meas tran start_current find i(vvdd_rise) at=0.5n
.meas tran end_current find i(vvdd_fall) at=0.5n
.meas tran rise_level find v(y_rise) at=@window_end@n
.meas tran fall_level find v(y_fall) at=@window_end@n
.end
