* Second pole of each feedback half

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* receive phase
vazh azh 0 0
vhold hold 0 {vddh}
vazn azn 0 {vdd}
vcoarse coarse 0 0
vclock clock 0 0

* transducer side and load
vin in 0 dc 0.6 ac 1
cload out 0 0.5p

* GN servo of gain 10 through 1 TOhm
vservo offset 0 0
eservo servo offset out xdut.vref 10
rservo servo xdut.gn 1e12

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.control
* Trim the servo's output level, as in the ac bench
alter eservo gain = 1e6
op
let servo_level = v(servo)
alter vservo dc = $&servo_level
alter eservo gain = 10
op

* Time constant of each resistor and its CF from the node voltages at 1 MHz. The branch current is
* (V(bottom) - V(gate)) s CF and the resistor's drop V(OUT) - V(bottom), so their ratio over s is R CF.
ac lin 1 1meg 1meg
let tau_p = (v(out) - v(xdut.xcapacitors.feedback_p))/((v(xdut.xcapacitors.feedback_p) - v(xdut.gp))*j(2*pi*frequency))
let tau_n = (v(out) - v(xdut.xcapacitors.feedback_n))/((v(xdut.xcapacitors.feedback_n) - v(xdut.gn))*j(2*pi*frequency))
let f2_p_mhz = 1e-6/(2*pi*real(tau_p))
let f2_n_mhz = 1e-6/(2*pi*real(tau_n))
print f2_p_mhz f2_n_mhz
.endc

.end
