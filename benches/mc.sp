* Gain and auto-zero of one mismatch sample

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 dc 0.6 ac 1
cload out 0 0.5p

* receive phase for the ac run, then the slot from a discharged hold node, and the slot phase at DC once slot
* is set for the window thresholds
.param slot=0
vazh azh 0 dc {slot*vddh} pwl(0 0 0.5u 0 0.502u {vddh} 10.5u {vddh} 10.502u 0)
vhold hold 0 dc {(1-slot)*vddh} pwl(0 {vddh} 0.48u {vddh} 0.482u 0 10.522u 0 10.524u {vddh})
vazn azn 0 dc {(1-slot)*vdd} pwl(0 {vdd} 0.5u {vdd} 0.502u 0 5.5u 0 5.502u {vdd})
vcoarse coarse 0 dc {slot*vddh} pwl(0 0 0.5u 0 0.502u {vddh} 5.5u {vddh} 5.502u 0)
vclock clock 0 dc 0 pulse(0 {vddh} 0 1n 1n 24n 50n)

* GN servo of gain 10 through 1 TOhm for the ac run only
vservo offset 0 0
eservo servo offset out xdut.vref 10
rservo servo xdut.gn 1e12

* OUT forced to VREF plus an error, for the window thresholds only
rforce out forced {1 + (1 - slot)*1e15}
verror window_error 0 0
eforced forced window_error xdut.vref 0 1

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.ic v(xdut.gn)=0

.control
* Trim the servo's output level to an operating point at a high servo gain. Left at zero, it would hold
* OUT at VREF plus a tenth of V(GN), about 50 mV high.
alter eservo gain = 1e6
op
let servo_level = v(servo)
alter vservo dc = $&servo_level
alter eservo gain = 10

* gain at 4 MHz
ac lin 1 4meg 4meg
let gain_db = vdb(out)
print gain_db
set gain = "$&gain_db"

* auto-zero error without the servo
alter eservo gain = 0
tran 5n 10.5u
meas tran out_end find v(out) at=10.5u
meas tran vref_end find v(xdut.vref) at=10.5u
let offset_mv = (out_end - vref_end)*1e3
let error_mv = abs(offset_mv)
print error_mv offset_mv
set error_value = "$&error_mv"

* Find the window thresholds of the SETTLED comparator at DC in the slot phase, with OUT forced. The sweep
* steps by 0.5 mV, because each point needs gmin stepping, and the measure interpolates between points.
alterparam slot = 1
reset
dc verror 1m 21m 0.5m
meas dc high_edge when v(xdut.xautozero.not_above)=0.5 fall=1
dc verror -21m -1m 0.5m
meas dc low_edge when v(xdut.xautozero.not_below)=0.5 rise=1
let window_high_mv = dc1.high_edge*1e3
let window_low_mv = low_edge*1e3
print window_high_mv window_low_mv

* both rows at once
let pass = ($gain >= 23) & ($gain <= 25) & ($error_value <= 10)
print pass
.endc

.end
