* Auto-zero loop step response

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* 2 mV step on IN once the loop has settled
vin in 0 pwl(0 0.6 8u 0.6 8.001u 0.602)
cload out 0 0.5p

* slot from a discharged hold node
vazh azh 0 pwl(0 0 0.5u 0 0.502u {vddh} 10.5u {vddh} 10.502u 0)
vhold hold 0 pwl(0 {vddh} 0.48u {vddh} 0.482u 0 10.522u 0 10.524u {vddh})
vazn azn 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 5.5u 0 5.502u {vdd})
vcoarse coarse 0 pwl(0 0 0.5u 0 0.502u {vddh} 5.5u {vddh} 5.502u 0)
vclock clock 0 pulse(0 {vddh} 0 1n 1n 24n 50n)

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.ic v(xdut.gn)=0

.control
tran 1n 10.45u 7.9u
meas tran before find v(out) at=7.99u
let response = v(out) - before
meas tran dip min response from=8u to=10.4u
meas tran rebound max response from=8u to=10.4u
meas tran settled find response at=10.4u
let overshoot_pct = 100*rebound/abs(dip)
print dip overshoot_pct settled
.endc

.end
