* Auto-zero from a discharged hold node

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* phases: HOLD falls, AZH rises 20 ns later, the slot lasts 10 us, then the receive starts
vazh azh 0 pwl(0 0 0.5u 0 0.502u {vddh} 10.5u {vddh} 10.502u 0)
vhold hold 0 pwl(0 {vddh} 0.48u {vddh} 0.482u 0 10.522u 0 10.524u {vddh})
vazn azn 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 5.5u 0 5.502u {vdd})
vcoarse coarse 0 pwl(0 0 0.5u 0 0.502u {vddh} 5.5u {vddh} 5.502u 0)
* 20 MHz filter clock, stopped after the slot as the sequencer does
vclock clock 0 pulse(0 {vddh} 0 1n 1n 24n 50n 211)

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

* hold node discharged at the start
.ic v(xdut.gn)=0

.control
tran 5n 14u
meas tran out_end find v(out) at=10.5u
meas tran vref_end find v(xdut.vref) at=10.5u
let offset_mv = (out_end - vref_end)*1e3
let error_mv = abs(offset_mv)
meas tran idd_slot avg i(vdd) from=9.5u to=10.5u
meas tran idd_receive avg i(vdd) from=12.5u to=13.5u
* both supplies, and the gate rail alone with the filter clock in the slot
meas tran iddh_slot avg i(vddh) from=9.5u to=10.5u
meas tran iddh_receive avg i(vddh) from=12.5u to=13.5u
let iddh_slot_ua = -1e6*iddh_slot
let iddh_receive_ua = -1e6*iddh_receive
let idd_slot = idd_slot + iddh_slot
let idd_receive = idd_receive + iddh_receive
let idd_slot_ua = -1e6*idd_slot
let idd_receive_ua = -1e6*idd_receive
let idd_ua = -1e6*min(idd_slot, idd_receive)
meas tran gn_end find v(xdut.gn) at=10.5u
meas tran out_receive find v(out) at=13.5u
print error_mv offset_mv idd_ua
print idd_slot_ua idd_receive_ua iddh_slot_ua iddh_receive_ua
print gn_end out_receive
.endc

.end
