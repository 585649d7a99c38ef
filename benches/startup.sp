* First auto-zero slot after the supply ramp

* supplies ramp over 10 us, IBIAS pushed in from the start
vdd vdd 0 pwl(0 0 10u {vdd})
vddh vddh 0 pwl(0 0 10u {vddh})
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* phases follow their rails: HOLD falls and the slot starts at 90% of the supply, and lasts 10 us
vazh azh 0 pwl(0 0 9u 0 9.002u {0.9002*vddh} 10u {vddh} 19u {vddh} 19.002u 0)
vhold hold 0 pwl(0 0 8.98u {0.898*vddh} 8.982u 0 19.022u 0 19.024u {vddh})
vazn azn 0 pwl(0 0 9u {0.9*vdd} 9.002u 0 14u 0 14.002u {vdd})
vcoarse coarse 0 pwl(0 0 9u 0 9.002u {0.9002*vddh} 10u {vddh} 14u {vddh} 14.002u 0)
vclock_unit clock_unit 0 pulse(0 1 0 1n 1n 24n 50n)
bclock clock 0 v = v(vddh)*v(clock_unit)

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.control
tran 5n 20u uic
meas tran out_end find v(out) at=19u
meas tran vref_end find v(xdut.vref) at=19u
meas tran gp_end find v(xdut.gp) at=19u
meas tran vrefp_end find v(xdut.vrefp) at=19u
let offset_mv = (out_end - vref_end)*1e3
let error_mv = abs(offset_mv)
let gp_mv = (gp_end - vrefp_end)*1e3
print error_mv offset_mv gp_mv
.endc

.end
