* Second pole of the feedback and the loop's unity-gain frequency

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* receive phase
vazh azh 0 0
vhold hold 0 {vddh}
vazn azn 0 {vdd}

* transducer side and load
vin in 0 dc 0.6 ac 1
cload out 0 0.5p

* GN servo of gain 10 through 1 TOhm
vservo offset 0 0
eservo servo offset out xdut.vref 10
rservo servo xdut.gn 1e12

xdut in out ibias azh azn hold settled vddh vdd vss lna_channel

* Loop of a second core with the channel's capacitor units, broken at the far plates of CF and without the
* resistors. The unit counts are those of design/lna_sizes.tcl.
ibias_loop vdd ibias_loop 0.5u
vtest test 0 dc {vdd/2} ac 0
xcip_loop gp_loop 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=48
xcfp_loop gp_loop test sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=3
xcin_loop gn_loop 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=16
xcfn_loop gn_loop test sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1
xcfp_load out_loop 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=3
xcfn_load out_loop 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1
cload_loop out_loop 0 0.5p
rgp_loop gp_loop vrefp_loop 1e12
vmid mid 0 {vdd/2}
eerr err 0 out_loop mid 10
rerr err servo_loop 1e12
cservo servo_loop 0 1
egn drive 0 servo_loop 0 1
rgn drive gn_loop 1e12
xloop vdd vss ibias_loop gp_loop gn_loop out_loop vrefp_loop vcasp_loop vcasn_loop lna_ota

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
let tau_p = (v(out) - v(xdut.feedback_p))/((v(xdut.feedback_p) - v(xdut.gp))*j(2*pi*frequency))
let tau_n = (v(out) - v(xdut.feedback_n))/((v(xdut.feedback_n) - v(xdut.gn))*j(2*pi*frequency))
let f2_p_mhz = 1e-6/(2*pi*real(tau_p))
let f2_n_mhz = 1e-6/(2*pi*real(tau_n))
print f2_p_mhz f2_n_mhz
set f2_p = "$&f2_p_mhz"
set f2_n = "$&f2_n_mhz"

* unity-gain frequency of the broken loop
alter vin acmag = 0
alter vtest acmag = 1
ac dec 200 1meg 200meg
meas ac fu_hz when vdb(out_loop)=0 fall=1
let fu_mhz = fu_hz*1e-6
let q_p = sqrt(fu_mhz/$f2_p)
let q_n = sqrt(fu_mhz/$f2_n)
print fu_mhz q_p q_n
.endc

.end
