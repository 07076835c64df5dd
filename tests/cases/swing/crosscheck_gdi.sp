ns_mux2i_gdi_1 Y 20 ns after a weak edge of the GDI node, four sg13g2_inv_1 on each Y
.lib '@models@' @section@
.include '@netlist@'
.temp @temperature@

vvdd vdd 0 @vdd@
vvss vss 0 0

* A0, A1 and S fall together from 1: the node falls through the pFET, Y rises
va0_rise a0_rise 0 pwl(0 @vdd@ @edge_start@n @vdd@ @edge_end@n 0)
va1_rise a1_rise 0 pwl(0 @vdd@ @edge_start@n @vdd@ @edge_end@n 0)
vs_rise s_rise 0 pwl(0 @vdd@ @edge_start@n @vdd@ @edge_end@n 0)
xrise y_rise a0_rise a1_rise s_rise vdd vss ns_mux2i_gdi_1
xrise_1 out_rise_1 y_rise vdd vss sg13g2_inv_1
xrise_2 out_rise_2 y_rise vdd vss sg13g2_inv_1
xrise_3 out_rise_3 y_rise vdd vss sg13g2_inv_1
xrise_4 out_rise_4 y_rise vdd vss sg13g2_inv_1

* S rises with A0 low and A1 high: the node rises through the nFET, Y falls
va0_fall a0_fall 0 0
va1_fall a1_fall 0 @vdd@
vs_fall s_fall 0 pwl(0 0 @edge_start@n 0 @edge_end@n @vdd@)
xfall y_fall a0_fall a1_fall s_fall vdd vss ns_mux2i_gdi_1
xfall_1 out_fall_1 y_fall vdd vss sg13g2_inv_1
xfall_2 out_fall_2 y_fall vdd vss sg13g2_inv_1
xfall_3 out_fall_3 y_fall vdd vss sg13g2_inv_1
xfall_4 out_fall_4 y_fall vdd vss sg13g2_inv_1

.tran 0.1n @stop@n 0 0.02n

.meas tran high_level find v(y_rise) at=@read@n
.meas tran low_level find v(y_fall) at=@read@n
.meas tran high_level_half find v(y_rise) at=@half_read@n
.meas tran low_level_half find v(y_fall) at=@half_read@n
.end
