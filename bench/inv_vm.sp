gasc_inv_2 switching threshold
xdut a y 0 0 vdd vdd gasc_inv_2
vdd vdd 0 {vdd}

* the input is driven as a share of vdd, so the crossing is read directly as vm_frac
vfrac frac 0 0
ea a 0 frac 0 {vdd}

.dc vfrac 0 1 0.0005
.meas dc vm_frac find v(frac) when v(y)=v(a)
.end
