* Fine auto-zero loop gain by injection

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* the slot is under way at the start and its coarse phase ends at 3 us
vazh azh 0 {vddh}
vhold hold 0 0
vazn azn 0 pwl(0 0 3u 0 3.002u {vdd})
vcoarse coarse 0 pwl(0 {vddh} 3u {vddh} 3.002u 0)
vclock clock 0 pulse(0 {vddh} 0 1n 1n 24n 50n)

* Eight tones of 1 mV in series with the fine filter's input from 4 us. Every tone is a multiple of 50 kHz,
* so a 20 us window holds whole periods of each and of the clock.
.param tone=1m step=0
bprobe probe 0 v = (time > 4u) * ({step} + {tone} * (sin(2*pi*50e3*time) + sin(2*pi*100e3*time) + sin(2*pi*150e3*time)
+ + sin(2*pi*200e3*time) + sin(2*pi*250e3*time) + sin(2*pi*300e3*time) + sin(2*pi*400e3*time) + sin(2*pi*500e3*time)))
einject injected xdut.sense probe 0 1

* The netlist is the copy that the Makefile writes, with the fine filter's input as a thirteenth port.
xdut in out ibias azh azn hold coarse clock settled vddh vdd vss injected lna_channel

.control
* Run once without the tones and once with them, and take the difference, so that the settling of the loop
* and the clock's ripple drop out.
alterparam tone = 0
reset
tran 2n 32u 11.9u 2n
meas tran sense_quiet find v(xdut.sense) at=31u
meas tran injected_quiet find v(injected) at=31u
set sense_level = "$&sense_quiet"
set injected_level = "$&injected_quiet"
linearize v(xdut.sense) v(injected)
set quiet = "$curplot"
alterparam tone = 1m
reset
tran 2n 32u 11.9u 2n
linearize v(xdut.sense) v(injected)
let window = (time ge 12u) & (time lt 32u)
let before = v(xdut.sense) - {$quiet}.v(xdut.sense)
let after = v(injected) - {$quiet}.v(injected)
let loop_db = unitvec(8)
let loop_deg = unitvec(8)
let frequency = vector(8)
let frequency[0] = 50e3
let frequency[1] = 100e3
let frequency[2] = 150e3
let frequency[3] = 200e3
let frequency[4] = 250e3
let frequency[5] = 300e3
let frequency[6] = 400e3
let frequency[7] = 500e3
let index = 0
while index < 8
    let phase = 2*pi*frequency[index]*time
    let before_real = mean(before*cos(phase)*window)
    let before_imag = mean(before*sin(phase)*window)
    let after_real = mean(after*cos(phase)*window)
    let after_imag = mean(after*sin(phase)*window)
    let ratio = -(before_imag + j(before_real))/(after_imag + j(after_real))
    let loop_db[index] = db(ratio)
    let loop_deg[index] = 180/pi*ph(ratio)
    if loop_deg[index] > 0
        let loop_deg[index] = loop_deg[index] - 360
    end
    let index = index + 1
end

print frequency loop_db loop_deg

* unity-gain frequency by log interpolation between the tones around 0 dB, and the phase margin there
let found = 0
let index = 0
while index < 7
    if (found = 0) & (loop_db[index] ge 0) & (loop_db[index+1] lt 0)
        let share = loop_db[index]/(loop_db[index] - loop_db[index+1])
        let unity_hz = frequency[index]*(frequency[index+1]/frequency[index])^share
        let unity_deg = loop_deg[index] + share*(loop_deg[index+1] - loop_deg[index])
        let found = 1
    end
    let index = index + 1
end
if found = 0
    echo "error: the loop gain does not cross 0 dB between the tones"
else
    let unity_mhz = unity_hz/1e6
    let margin_deg = 180 + unity_deg
    print unity_mhz margin_deg
end

* DC loop gain from a 10 mV step in place of the tones, against the quiet run
alterparam tone = 0
alterparam step = 10m
reset
tran 2n 32u 11.9u 2n
meas tran sense_moved find v(xdut.sense) at=31u
meas tran injected_moved find v(injected) at=31u
let sense_shift = sense_moved - $sense_level
let injected_shift = injected_moved - $injected_level
let dc_gain = -sense_shift/injected_shift
print dc_gain
.endc

.end
