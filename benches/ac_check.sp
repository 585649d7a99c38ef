* Channel gain by a second servo gain and by a burst after a real auto-zero

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side with a 1 mV burst at 4 MHz in the receive, and the load
vin in 0 dc 0.6 ac 1 sin(0.6 1m 4meg 12u 0 0)
cload out 0 0.5p

* slot from a discharged hold node, then the receive
vazh azh 0 pwl(0 0 0.5u 0 0.502u {vddh} 10.5u {vddh} 10.502u 0)
vhold hold 0 pwl(0 {vddh} 0.48u {vddh} 0.482u 0 10.522u 0 10.524u {vddh})
vazn azn 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 5.5u 0 5.502u {vdd})
vcoarse coarse 0 pwl(0 0 0.5u 0 0.502u {vddh} 5.5u {vddh} 5.502u 0)
* 20 MHz filter clock, stopped after the slot as the sequencer does
vclock clock 0 pulse(0 {vddh} 0 1n 1n 24n 50n 211)

* GN servo through 1 TOhm for the ac runs only
vservo offset 0 0
eservo servo offset out xdut.vref 10
rservo servo xdut.gn 1e12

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

* ac gain at servo gains of 10 and 3
ac lin 1 4meg 4meg
let gain_servo_10 = vdb(out)
set servo_10 = "$&gain_servo_10"
alter eservo gain = 3
ac lin 1 4meg 4meg
let gain_servo_3 = vdb(out)
set servo_3 = "$&gain_servo_3"

* transient burst after the slot, without the servo
alter eservo gain = 0
tran 1n 15u 0 1n
linearize v(out)
let window = (time ge 13u) & (time lt 15u)
let phase = 2*pi*4e6*time
let in_phase = 2*mean(v(out)*sin(phase)*window)/mean(window)
let quadrature = 2*mean(v(out)*cos(phase)*window)/mean(window)
let amplitude = sqrt(in_phase^2 + quadrature^2)
let gain_burst = 20*log10(amplitude/1e-3)

* differences against the servo of gain 10
let servo_delta_db = abs($servo_3 - $servo_10)
let burst_delta_db = abs(gain_burst - $servo_10)
print gain_burst servo_delta_db burst_delta_db
echo "gain_servo_10 = $servo_10"
echo "gain_servo_3 = $servo_3"
.endc

.end
