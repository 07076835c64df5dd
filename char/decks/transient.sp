$title
.param vdd=$vdd
.temp $temp
.lib '$models' $section
.include '$netlist'

$instances
$initial
* a deck's step follows its own edges, and the default truncation error moved a delay 1.4% with
* eight steps to an edge; a tighter one keeps it within 0.6% at no more cost
.option trtol=1
.tran ${print_step}n ${stop}n 0 ${max_step}n

$measures
.end
