gasc_tgmux2_1 chains of three stages through A0, each loaded by a fourth, at ss_100C_1v60
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../build/extracted/gasc_tgmux2_1.spice
.temp 100

vpwr vpwr 0 1.6
vgnd vgnd 0 0

* chain a: the middle slew of the grid, 0.223607 ns from 20% to 80%, as a straight ramp of 0.372678 ns
va a 0 pwl(0 0 0.1n 0 0.472678n 1.6 1.5n 1.6 1.872678n 0)

* chain b: the slowest slew of the grid, 5 ns, less 0.2% so that the measured slew stays inside the tables,
* as a straight ramp of 8.316667 ns
vb b 0 pwl(0 0 3n 0 11.316667n 1.6 13n 1.6 21.316667n 0)

* S and A1 low, so each output follows its A0
x1 a vgnd vgnd y1 vgnd vgnd vpwr vpwr gasc_tgmux2_1
x2 y1 vgnd vgnd y2 vgnd vgnd vpwr vpwr gasc_tgmux2_1
x3 y2 vgnd vgnd y3 vgnd vgnd vpwr vpwr gasc_tgmux2_1
x4 y3 vgnd vgnd y4 vgnd vgnd vpwr vpwr gasc_tgmux2_1
x5 b vgnd vgnd z1 vgnd vgnd vpwr vpwr gasc_tgmux2_1
x6 z1 vgnd vgnd z2 vgnd vgnd vpwr vpwr gasc_tgmux2_1
x7 z2 vgnd vgnd z3 vgnd vgnd vpwr vpwr gasc_tgmux2_1
x8 z3 vgnd vgnd z4 vgnd vgnd vpwr vpwr gasc_tgmux2_1

.control
set num_threads=1
tran 2p 24n 0 2p
meas tran a_rise trig v(a) val=0.32 rise=1 targ v(a) val=1.28 rise=1
meas tran a_fall trig v(a) val=1.28 fall=1 targ v(a) val=0.32 fall=1
meas tran y3_rise trig v(y3) val=0.32 rise=1 targ v(y3) val=1.28 rise=1
meas tran y3_fall trig v(y3) val=1.28 fall=1 targ v(y3) val=0.32 fall=1
meas tran a_y3_rise trig v(a) val=0.8 rise=1 targ v(y3) val=0.8 rise=1
meas tran a_y3_fall trig v(a) val=0.8 fall=1 targ v(y3) val=0.8 fall=1
meas tran y2_y3_rise trig v(y2) val=0.8 rise=1 targ v(y3) val=0.8 rise=1
meas tran y2_y3_fall trig v(y2) val=0.8 fall=1 targ v(y3) val=0.8 fall=1
meas tran b_rise trig v(b) val=0.32 rise=1 targ v(b) val=1.28 rise=1
meas tran b_fall trig v(b) val=1.28 fall=1 targ v(b) val=0.32 fall=1
meas tran z3_rise trig v(z3) val=0.32 rise=1 targ v(z3) val=1.28 rise=1
meas tran z3_fall trig v(z3) val=1.28 fall=1 targ v(z3) val=0.32 fall=1
meas tran b_z3_rise trig v(b) val=0.8 rise=1 targ v(z3) val=0.8 rise=1
meas tran b_z3_fall trig v(b) val=0.8 fall=1 targ v(z3) val=0.8 fall=1
meas tran z2_z3_rise trig v(z2) val=0.8 rise=1 targ v(z3) val=0.8 rise=1
meas tran z2_z3_fall trig v(z2) val=0.8 fall=1 targ v(z3) val=0.8 fall=1
.endc
.end
