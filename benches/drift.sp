* Held-bias drift over a 200 us receive

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* one slot from a discharged hold node, then the receive
vazh azh 0 pwl(0 0 0.5u 0 0.502u {vddh} 10.5u {vddh} 10.502u 0)
vhold hold 0 pwl(0 {vddh} 0.48u {vddh} 0.482u 0 10.522u 0 10.524u {vddh})
vazn azn 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 5.5u 0 5.502u {vdd})
vcoarse coarse 0 pwl(0 0 0.5u 0 0.502u {vddh} 5.5u {vddh} 5.502u 0)
* 20 MHz filter clock, stopped after the slot as the sequencer does
vclock clock 0 pulse(0 {vddh} 0 1n 1n 24n 50n 211)

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.ic v(xdut.gn)=0

.control
* A coarse step in the receive keeps the 200 us run short.
tran 10n 210.5u 0 100n
meas tran out_slot find v(out) at=10.5u
meas tran out_receive find v(out) at=210.5u
let movement_mv = (out_receive - out_slot)*1e3
let out_mv = abs(movement_mv)
print out_mv movement_mv
.endc

.end
