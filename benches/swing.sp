$title
* written by benches/swing.tcl from benches/swing.sp
.include '$header'
.include '$netlist'

vvdd vdd 0 {vdd}
vvss vss 0 0
$sources

$cell
$loads

.tran ${print_step}n ${stop}n 0 ${max_step}n

.meas tran supply find v(vdd) at=${first_read}n
$measures
.end
