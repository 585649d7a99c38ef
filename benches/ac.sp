* Channel gain, band and input impedance in the receive phase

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

* GN servo of gain 10 through 1 TOhm, which holds OUT at VREF at DC only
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
let out_v = v(out)
let vref_v = v(xdut.vref)
let gn_v = v(xdut.gn)
let gp_v = v(xdut.gp)
print out_v vref_v gn_v gp_v

* gain and input impedance at 4 MHz
ac lin 1 4meg 4meg
let gain_db = vdb(out)
let zin_kohm = 1e-3/abs(i(vin))
print gain_db zin_kohm
set gain_4 = "$&gain_db"

* largest deviation over the band
ac lin 61 2meg 8meg
let deviation = abs(vdb(out) - $gain_4)
let ripple_db = vecmax(deviation)
print ripple_db

* peaking above the 4 MHz gain
ac dec 100 1meg 40meg
let peaking_db = vecmax(vdb(out)) - $gain_4
print peaking_db
.endc

.end
