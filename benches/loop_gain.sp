* OTA loop gain at 4 MHz with the channel capacitors

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vbias ibias 0.5u
vbias vbias 0 {vdd}

* Break the loop at the feedback capacitors. Their far plates take the test signal, and copies of them load
* OUT, so both gates and OUT see the channel's capacitors.
vtest test 0 dc {vdd/2} ac 1
cip 0 gp {cip}
cfp test gp {cfp}
cin 0 gn {cin}
cfn test gn {cfn}
cfp_load out 0 {cfp}
cfn_load out 0 {cfn}
cgp_wiring gp 0 {gate_wiring}
cgn_wiring gn 0 {gate_wiring}

* GP biased from VREFP, and a slow servo on GN that holds OUT at mid-supply
rgp gp vrefp 1e12
vmid mid 0 {vdd/2}
eerr err 0 out mid 10
rservo err servo 1e12
cservo servo 0 1
egn drive 0 servo 0 1
rgn drive gn 1e12

* load and wiring on OUT
cload out 0 {load}

xdut vdd vss ibias gp gn out vrefp vcasp vcasn lna_ota

.control
op
ac lin 1 4meg 4meg
let loop_gain = mag(v(out))
let loop_phase = 180/pi*cph(-v(out))
print loop_gain loop_phase
.endc

.end
