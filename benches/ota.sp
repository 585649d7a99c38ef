* OTA core operating point and open-loop response

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vbias ibias 0.5u
vbias vbias 0 {vdd}

* gate drive, GN on the servo and GP first on VREFP, then held at it
vin in 0 dc 0 ac 1
egp gp gp_shift vrefp 0 1
vshift gp_shift gp_hold 0
vhold gp_hold gp_in 0
egpin gp_in 0 in 0 1
egn gn servo in 0 1

* servo holds OUT at mid-supply at DC only
vmid mid 0 {vdd/2}
eerr err 0 out mid 1000
rservo err servo 1e9
cservo servo 0 1

* output load through a current probe
vprobe out load 0
cload load 0 0.5p

xdut vdd vss ibias gp gn out vrefp vcasp vcasn lna_ota

.control

* Hold GP on a source at the VREFP of a first operating point. A buffer from VREFP would close a loop from OUT
* through the cascode gates and the reference back to M1, which reads 30% on cout_ff.
op
let vrefp_op = v(vrefp)
alter vhold dc = $&vrefp_op
alter egp gain = 0

* operating point
op
let idd_ua = -i(vdd)*1e6
let vsd_m1 = v(vdd) - v(xdut.xp)
let vsd_m2 = v(xdut.xp) - v(out)
let vds_m3 = v(out) - v(xdut.xn)
let vds_m4 = v(xdut.xn)
let vsd_mp1 = v(vdd) - v(xdut.xr)
let out_v = v(out)
let gn_v = v(gn)
let vrefp_v = v(vrefp)
let vcasp_v = v(vcasp)
let vcasn_v = v(vcasn)
print idd_ua vsd_m1 vsd_m2 vds_m3 vds_m4 vsd_mp1
set idd_all = "$&idd_ua"
print out_v gn_v vrefp_v vcasp_v vcasn_v

* open-loop gain and unity-gain frequency
ac dec 10 100 3g
meas ac gain_db find vdb(out) at=1k
meas ac ugf_hz when vdb(out)=0
let ugf_mhz = ugf_hz/1e6
print ugf_mhz

* transconductance into a shorted output
alter cload c = 1u
ac lin 1 1meg 1meg
let gm_ms = abs(i(vprobe)/v(in))*1e3
print gm_ms

* output capacitance at 4 MHz with both gates held
alter vin ac = 0
alter vprobe ac = 1
ac lin 1 4meg 4meg
let cout_ff = -imag(i(vprobe))/(2*pi*4e6)*1e15
print cout_ff

* bias legs alone with M1 off
alter vshift dc = 0.6
op
let iota_ua = $idd_all + i(vdd)*1e6
print iota_ua
.endc

.end
