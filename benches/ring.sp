* Auto-zero error from transducer ringing through the end of the slot

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* 10 mV of 4 MHz ringing on IN from 2 us, 1 us before the coarse path opens, to 9 us, at a phase set per run
.param phase=0 amplitude=10m
vwindow window 0 pwl(0 0 2u 0 2.01u 1 9u 1 9.01u 0)
bin in 0 v = 0.6 + {amplitude}*v(window)*sin(2*pi*4e6*time + {phase}*pi/180)
cload out 0 0.5p

* the slot is under way at the start, its coarse phase ends at 3 us and the slot 5 us later
vazh azh 0 pwl(0 {vddh} 8u {vddh} 8.002u 0)
vhold hold 0 pwl(0 0 8.022u 0 8.024u {vddh})
vazn azn 0 pwl(0 0 3u 0 3.002u {vdd})
vcoarse coarse 0 pwl(0 {vddh} 3u {vddh} 3.002u 0)
* 20 MHz filter clock, stopped after the slot as the sequencer does
vclock clock 0 pulse(0 {vddh} 0 1n 1n 24n 50n 161)

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.control
* output without ringing
alterparam amplitude = 0
reset
tran 2n 10u
meas tran quiet find v(out) at=10u
set reference = "$&quiet"

* worst error over eight phases of the burst against the AZH edge
set worst = 0
alterparam amplitude = 10m
foreach angle 0 45 90 135 180 225 270 315
    alterparam phase = $angle
    reset
    tran 2n 10u
    meas tran held find v(out) at=10u
    let shift = abs(held - $reference)*1e3
    echo "phase $angle shift $&shift mV"
    if shift > $worst
        set worst = "$&shift"
    end
end
echo "error_mv = $worst"

.endc

.end
