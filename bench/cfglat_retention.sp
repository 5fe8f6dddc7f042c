gasc_cfglat_1 retention of a stored 1 and a stored 0 while D holds the opposite level
xone d1 we 0 0 q1 ro1 0 0 vdd vdd gasc_cfglat_1
xzero d0 we 0 0 q0 ro0 0 0 vdd vdd gasc_cfglat_1
vdd vdd 0 {vdd}

* write both latches with a 4 ns strobe, then turn D over and hold for 200 us with WE low
vwe we 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
vd1 d1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd0 d0 0 pwl(0 0 10n 0 10.1n {vdd})

.tran 0.1n 200.1u 0 20n
.meas tran written1 find v(q1) at=9n
.meas tran written0 find v(q0) at=9n
.meas tran supply find v(vdd) at=200.1u
.meas tran held1 find v(q1) at=200.1u
.meas tran held0 find v(q0) at=200.1u
.meas tran keep1_frac param='held1/supply'
.meas tran keep0_frac param='1-held0/supply'
.end
