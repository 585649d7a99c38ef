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
vcoarse coarse 0 {vddh}
vclock clock 0 0

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

* The filter outputs float while the clock stands still, so the bench holds them at SENSE and VREF.
efilter xdut.xautozero.filter_output 0 xdut.sense 0 1
ereference xdut.xautozero.reference_output 0 xdut.vref 0 1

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

* Amplifier input margin: the least source-drain voltage of the tails and pairs of both amplifiers above four
* thermal voltages, where a weak-inversion device leaves saturation. The fine amplifier's inputs sit on the two
* filter outputs, which rest at SENSE in this phase.
let vsd_tail = v(vdd) - v(xdut.xautozero.tail_sense)
let vsd_tail_reference = v(vdd) - v(xdut.xautozero.tail_reference)
let vsd_pair_sense = v(xdut.xautozero.tail_sense) - v(xdut.xautozero.mirror)
let vsd_pair_reference = v(xdut.xautozero.tail_reference) - v(xdut.xautozero.coarse_output)
let vsd_fine_source = v(vdd) - v(xdut.xautozero.fine_supply)
let vsd_fine_pair = v(xdut.xautozero.fine_tail) - v(xdut.xautozero.fine_mirror)
let amplifier = unitvec(6)
let amplifier[0] = vsd_tail
let amplifier[1] = vsd_tail_reference
let amplifier[2] = vsd_pair_sense
let amplifier[3] = vsd_pair_reference
let amplifier[4] = vsd_fine_source
let amplifier[5] = vsd_fine_pair
let input_margin_mv = 1e3*(vecmin(amplifier) - v(saturation))
print vsd_tail vsd_tail_reference vsd_pair_sense vsd_pair_reference vsd_fine_source vsd_fine_pair

* levels
let vref_v = v(xdut.vref)
let gn_v = v(xdut.gn)
let vrefp_v = v(xdut.vrefp)
print vref_v gn_v vrefp_v stack_headroom_v input_margin_mv
.endc

.end
