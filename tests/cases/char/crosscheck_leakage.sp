ns_mux2i_gdi_1 supply current and its inverter nmos alone
.lib '@models@' @section@
.include '@netlist@'
.temp @temperature@

vvdd vdd 0 @vdd@
vvss vss 0 0
va0 a0 0 @a0@
va1 a1 0 @a1@
vs s 0 @s@
xdut y a0 a1 s vdd vss ns_mux2i_gdi_1

* gate and drain are set from the cell's operating point below
vgate gate 0 0
vdrain drain 0 0
xinverter_n drain gate 0 0 sg13_lv_nmos @parameters@

.control
op
let gate_level = v(xdut.node)
let output_level = v(y)
let supply_current = -i(vvdd)
print gate_level output_level supply_current
alter vgate dc = $&gate_level
alter vdrain dc = $&output_level
op
let device_current = -i(vdrain)
print device_current
.endc
.end
