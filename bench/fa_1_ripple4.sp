sky130_fd_sc_hd__fa_1 four-bit ripple from CIN of bit 0, at tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/sky130_fd_sc_hd__fa_1.spice
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0

* the kit cell's middle slew, 0.1224745 ns from 20% to 80%, as a straight ramp of 0.204124 ns
vci k0 0 pwl(0 0 0.2n 0 0.404124n 1.8 3n 1.8 3.204124n 0)

* A high and B low in every bit, so each carry follows the carry before it and each sum is its inverse
x0 vpwr vgnd k0 vgnd vgnd vpwr vpwr k1 s0 sky130_fd_sc_hd__fa_1
x1 vpwr vgnd k1 vgnd vgnd vpwr vpwr k2 s1 sky130_fd_sc_hd__fa_1
x2 vpwr vgnd k2 vgnd vgnd vpwr vpwr k3 s2 sky130_fd_sc_hd__fa_1
x3 vpwr vgnd k3 vgnd vgnd vpwr vpwr k4 s3 sky130_fd_sc_hd__fa_1

* the kit cell's middle load on every sum and on the last carry
cs0 s0 0 8.847744f
cs1 s1 0 8.847744f
cs2 s2 0 8.847744f
cs3 s3 0 8.847744f
ck4 k4 0 8.847744f

.control
set num_threads=1
tran 1p 6n 0 1p
meas tran carry_rise trig v(k0) val=0.9 rise=1 targ v(k4) val=0.9 rise=1
meas tran carry_fall trig v(k0) val=0.9 fall=1 targ v(k4) val=0.9 fall=1
meas tran sum_fall trig v(k0) val=0.9 rise=1 targ v(s3) val=0.9 fall=1
meas tran sum_rise trig v(k0) val=0.9 fall=1 targ v(s3) val=0.9 rise=1
meas tran charge integ i(vpwr) from=0.1n to=6n
let cycle_energy = -1.8 * charge
print cycle_energy
.endc
.end
