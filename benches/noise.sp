* Input-referred noise in the receive phase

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
* Trim the servo's output level to an operating point at a high servo gain. Left at zero, it would hold
* OUT at VREF plus a tenth of V(GN), about 50 mV high.
alter eservo gain = 1e6
op
let servo_level = v(servo)
alter vservo dc = $&servo_level
alter eservo gain = 10

op
noise v(out) vin lin 1 4meg 4meg
let vn_nv = inoise_spectrum*1e9
let out_nv = onoise_spectrum*1e9
print vn_nv out_nv
.endc

.end
