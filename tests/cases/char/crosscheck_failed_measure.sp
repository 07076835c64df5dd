rc step that never reaches the measured level
vstep in 0 pwl(0 0 0.1n 1)
rseries in out 1k
cload out 0 10f

.tran 1p 1n 0 1p
.meas tran crossing when v(out)=0.5 rise=1
.meas tran never when v(out)=2 rise=1
.end
