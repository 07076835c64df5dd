$title
.param vdd=$vdd
.temp $temp
.lib '$models' $section
.include '$netlist'

$instances

.control
op
$prints
.endc
.end
