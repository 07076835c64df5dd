ns_mux2i_gdi_1 S to Y behind sg13g2_buf_1, with A0 held high and A1 held low by their own buffers
.lib '@models@' @section@
.temp @temperature@
.include '@netlist@'

vvdd vdd 0 @vdd@
vvss vss 0 0
vhigh high 0 @vdd@

* select rising
vsr sr_ramp 0 pwl(0 0 @start@n 0 @end@n @vdd@)
xsr sr sr_ramp vdd vss sg13g2_buf_1
xa0r a0r high vdd vss sg13g2_buf_1
xa1r a1r vss vdd vss sg13g2_buf_1
xmuxr yr a0r a1r sr vdd vss ns_mux2i_gdi_1
cyr yr 0 @load@p

* select falling
vsf sf_ramp 0 pwl(0 @vdd@ @start@n @vdd@ @end@n 0)
xsf sf sf_ramp vdd vss sg13g2_buf_1
xa0f a0f high vdd vss sg13g2_buf_1
xa1f a1f vss vdd vss sg13g2_buf_1
xmuxf yf a0f a1f sf vdd vss ns_mux2i_gdi_1
cyf yf 0 @load@p

.tran 1p @stop@n 0 2p

.meas tran rise_delay trig v(sr_ramp) val=@half@ rise=1 targ v(yr) val=@half@ rise=1
.meas tran fall_delay trig v(sf_ramp) val=@half@ fall=1 targ v(yf) val=@half@ fall=1
.end
