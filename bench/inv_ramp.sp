inverter switching threshold from a dc sweep and from a slow ramp
.param vdd=1.8 wn=0.65 wp=2.092
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

vdd vdd 0 {vdd}
vfrac frac 0 dc 0 pwl(0 0 10u 1)
ein in 0 frac 0 {vdd}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15

.control
set num_threads=1
dc vfrac 0 1 0.0005
meas dc vm_dc find v(frac) when v(out)=v(in)

* 0.18 V/us, slow enough for the output to follow its dc curve
tran 5n 10u 0 5n
meas tran vm_tran find v(frac) when v(out)=v(in)
.endc
.end
