* SETTLED flag for output errors inside and outside the window

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side
vin in 0 0.6

* OUT held at VREF plus the error, with a 50 mV echo at 4 MHz in the receive
.param error=7m
vwindow window 0 pwl(0 0 4u 0 4.01u 1 6u 1 6.01u 0)
bout out 0 v = v(xdut.vref) + {error} + 50m*v(window)*sin(2*pi*4e6*time)

* the slot is under way at the start and ends at 3 us
vazh azh 0 pwl(0 {vddh} 3u {vddh} 3.002u 0)
vhold hold 0 pwl(0 0 3.022u 0 3.024u {vddh})
vazn azn 0 {vdd}
vcoarse coarse 0 0
* 20 MHz filter clock, stopped after the slot as the sequencer does
vclock clock 0 pulse(0 {vddh} 0 1n 1n 24n 50n 61)

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.control
* flag at the end of the receive for each error, 1 when it reads settled
alterparam error = 7m
reset
tran 5n 7u
meas tran flag find v(settled) at=7u
let reads = flag gt 0.5
set plus_inside = "$&reads"

alterparam error = -7m
reset
tran 5n 7u
meas tran flag find v(settled) at=7u
let reads = flag gt 0.5
set minus_inside = "$&reads"

alterparam error = 13m
reset
tran 5n 7u
meas tran flag find v(settled) at=7u
let reads = flag gt 0.5
set plus_outside = "$&reads"

alterparam error = -13m
reset
tran 5n 7u
meas tran flag find v(settled) at=7u
let reads = flag gt 0.5
set minus_outside = "$&reads"

* settled for both 7 mV cases and not for either 13 mV case
echo "settled at +7 mV $plus_inside, -7 mV $minus_inside, +13 mV $plus_outside, -13 mV $minus_outside"
let pass = $plus_inside * $minus_inside * (1 - $plus_outside) * (1 - $minus_outside)
print pass
.endc

.end
