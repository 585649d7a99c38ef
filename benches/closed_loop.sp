* Channel gain at 4 MHz from the OTA and ideal channel capacitors

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vbias ibias 0.5u
vbias vbias 0 {vdd}

* split input and feedback capacitors
vin in 0 dc 0 ac 1
cip in gp {cip}
cfp out gp {cfp}
cin in gn {cin}
cfn out gn {cfn}
cgp_wiring gp 0 {gate_wiring}
cgn_wiring gn 0 {gate_wiring}

* GP biased from VREFP, and the ac bench's servo of gain 10 through 1 TOhm on GN
rgp gp vrefp 1e12
vmid mid 0 {vdd/2}
eerr err 0 out mid 10
rservo err gn 1e12

* load and wiring on OUT
cload out 0 {load}

xdut vdd vss ibias gp gn out vrefp vcasp vcasn lna_ota

.control
op
ac lin 1 4meg 4meg
let gain_db = vdb(out)
print gain_db
.endc

.end
