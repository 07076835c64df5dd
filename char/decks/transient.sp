$title
.param vdd=$vdd
.temp $temp
.lib '$models' $section
.include '$netlist'

$instances
$initial
* the trapezoidal rule left a current ringing at tens of nA long after the edges, which the
* tests for a settled supply current read as creep; gear keeps delays within 0.5% of a
* fine-step run at eight steps to an edge
.option method=gear
.tran ${print_step}n ${stop}n 0 ${max_step}n

$measures
.end
