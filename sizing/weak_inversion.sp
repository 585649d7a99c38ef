* Weak-inversion check of the OTA input pair

* supplies and bias
vdd vdd 0 1.2
vddh vddh 0 1.8
vss vss 0 0
ibias vdd ibias 0.5u

* receive phase
vazh azh 0 0
vhold hold 0 1.8
vazn azn 0 1.2
vcoarse coarse 0 0
vclock clock 0 0

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* GN servo of the ac bench
vservo offset 0 0
eservo servo offset out xdut.vref 10
rservo servo xdut.gn 1e12

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.control
* Trim the servo so that OUT sits at VREF, as in the ac bench.
alter eservo gain = 1e6
op
let servo_level = v(servo)
alter vservo dc = $&servo_level
alter eservo gain = 10

op
let gm_id_m1 = @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_id_m4 = @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
print gm_id_m1 gm_id_m4
.endc

.end
