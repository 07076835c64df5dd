$title
.param vdd=$vdd
.temp $temp
.lib '$models' $section
.include '$netlist'

$instances
$initial
.tran ${print_step}n ${stop}n 0 ${max_step}n

$measures
.end
