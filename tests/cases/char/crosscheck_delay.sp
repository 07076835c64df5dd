ns_mux2_tg_1 A0 to X with S and A1 held low
.lib '@models@' @section@
.include '@netlist@'
.temp @temperature@

vvdd vdd 0 @vdd@
vvss vss 0 0
va0 a0 0 pwl(0 0 @rise_start@n 0 @rise_end@n @vdd@ @fall_start@n @vdd@ @fall_end@n 0)
va1 a1 0 0
vs s 0 0
xdut x a0 a1 s vdd vss ns_mux2_tg_1
cload x 0 @load@p

.tran 1p @stop@n 0 1p

.meas tran rise_delay trig v(a0) val=@half@ rise=1 targ v(x) val=@half@ rise=1
.meas tran rise_slew trig v(x) val=@low@ rise=1 targ v(x) val=@high@ rise=1
.meas tran fall_delay trig v(a0) val=@half@ fall=1 targ v(x) val=@half@ fall=1
.meas tran fall_slew trig v(x) val=@high@ fall=1 targ v(x) val=@low@ fall=1
.end
