relaxation loop with no stable point
bflip x 0 v = v(y) > 0.5 ? 0 : 1
rlink x y 1
cnode y 0 1f

* uic skips the operating point, so the abort comes from the transient
.tran 1p 1n 0 1p uic
.meas tran settle when v(y)=0.5 rise=1
.end
