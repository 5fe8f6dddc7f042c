gasc_cfglat_1 readback of a stored 1 and a stored 0, and RI passed to RO while RE is low
xone d1 we re ri1 q1 ro1 0 0 vdd vdd gasc_cfglat_1
xzero d0 we re ri0 q0 ro0 0 0 vdd vdd gasc_cfglat_1
vdd vdd 0 {vdd}

* write both latches, turn D over, read with RI at the opposite level, then pass RI low and high with RE low
vwe we 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
vd1 d1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vd0 d0 0 pwl(0 0 10n 0 10.1n {vdd})
vre re 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
vri1 ri1 0 pwl(0 0 60n 0 60.1n {vdd})
vri0 ri0 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd})

.tran 0.01n 80n
.meas tran supply find v(vdd) at=80n
.meas tran read1 find v(ro1) at=38n
.meas tran read0 find v(ro0) at=38n
.meas tran through_low find v(ro1) at=58n
.meas tran through_high find v(ro0) at=78n
.meas tran read1_frac param='read1/supply'
.meas tran read0_frac param='1-read0/supply'
.meas tran through_low_frac param='1-through_low/supply'
.meas tran through_high_frac param='through_high/supply'
.end
