* Divider state at t = 0 for a receiver enabled from the start: the state that power-down holds.
* Without it the operating point can leave the latches at their metastable point.
.ic v(xdut.xlo.m)={vdd} v(xdut.xlo.mb)=0 v(xdut.xlo.s)=0 v(xdut.xlo.sb)={vdd}
