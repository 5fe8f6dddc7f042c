gasc_inv_2 supply energy of one output edge each way, at one grid point, at tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/gasc_inv_2.spice
.temp 25

* slew from 20% to 80% of the input, and the load
.param slew=0.122474n load=12.873f
.param ramp={slew/0.6} window=2n

* VPB on the VPWR rail, as the taps tie it in a row
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* A rises at 0.1 ns and falls one window later
va a 0 pwl(0 0 0.1n 0 {0.1n+ramp} 1.8 {0.1n+window} 1.8 {0.1n+window+ramp} 0)
x1 a y vgnd vgnd vpwr vpwr gasc_inv_2
cload y 0 {load}

.control
set num_threads=1
tran 0.5p 4.2n 0 1p

* supply charge over each window, and the current still drawn at its end
meas tran q_fall integ i(vpwr) from=0.1n to=2.1n
meas tran q_rise integ i(vpwr) from=2.1n to=4.1n
meas tran i_high find i(vpwr) at=2.1n
meas tran i_low find i(vpwr) at=4.1n
meas tran y_low find v(y) at=2.1n
meas tran y_high find v(y) at=4.1n

* energy from the rail less the standing power over the window, and less the load's CV2 where Y rises
let fall_energy = -1.8 * (q_fall - i_high * 2e-9)
let rise_energy = -1.8 * (q_rise - i_low * 2e-9) - @cload[capacitance] * 1.8 * 1.8
print fall_energy rise_energy
.endc
.end
