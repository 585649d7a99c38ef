* Operating point in the slot, with the auto-zero loop closed

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* slot phase
vazh azh 0 {vddh}
vhold hold 0 0
vazn azn 0 0

xdut in out ibias azh azn hold settled vddh vdd vss lna_channel

* four thermal voltages at the run's temperature
bthermal saturation 0 v = 4*1.380649e-23*(temper + 273.15)/1.602176634e-19

.control
op

* stack devices with OUT at VREF
let vsd_m1 = v(vdd) - v(xdut.xcore.xp)
let vsd_m2 = v(xdut.xcore.xp) - v(out)
let vds_m3 = v(out) - v(xdut.xcore.xn)
let vds_m4 = v(xdut.xcore.xn)
let stack = unitvec(4)
let stack[0] = vsd_m1
let stack[1] = vsd_m2
let stack[2] = vds_m3
let stack[3] = vds_m4
let stack_headroom_v = vecmin(stack)
print vsd_m1 vsd_m2 vds_m3 vds_m4

* Amplifier input margin: the least source-drain voltage of its tail and pair above four thermal voltages,
* where a weak-inversion device leaves saturation.
let vsd_tail = v(vdd) - v(xdut.tail)
let vsd_pair_sense = v(xdut.tail) - v(xdut.mirror)
let vsd_pair_reference = v(xdut.tail) - v(xdut.feedback)
let amplifier = unitvec(3)
let amplifier[0] = vsd_tail
let amplifier[1] = vsd_pair_sense
let amplifier[2] = vsd_pair_reference
let input_margin_mv = 1e3*(vecmin(amplifier) - v(saturation))
print vsd_tail vsd_pair_sense vsd_pair_reference

* levels
let vref_v = v(xdut.vref)
let gn_v = v(xdut.gn)
let vrefp_v = v(xdut.vrefp)
print vref_v gn_v vrefp_v stack_headroom_v input_margin_mv
.endc

.end
