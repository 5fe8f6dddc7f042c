inverter p/n width ratio for a switching threshold at vdd/2
.param vdd=1.8 wn=0.65 wp=1.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

vdd vdd 0 {vdd}
vfrac frac 0 0
ein in 0 frac 0 {vdd}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15

.control
set num_threads=1

* bisection on wp, which raises the threshold
* 20 steps narrow the 4.58 um bracket below 1e-5 um, the resolution of the six digits that $& expands to
foreach wn 0.65 0.42
  alterparam wn = $wn
  set low = 0.42
  set high = 5.0
  repeat 20
    let middle = ($low + $high) / 2
    set wp = $&middle
    alterparam wp = $wp
    reset
    dc vfrac 0 1 0.0005
    meas dc vm_frac find v(frac) when v(out)=v(in)
    if vm_frac < 0.5
      set low = $wp
    else
      set high = $wp
    end
    set vm = $&vm_frac
    destroy
  end
  let ratio = $wp / $wn
  echo "wn = $wn wp = $wp ratio = $&ratio vm_frac = $vm"
end
.endc
.end
