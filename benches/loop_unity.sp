* Unity-gain frequency of the amplifier loop without the second pole

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* Channel capacitor units with the loop broken at the far plates of CF. The unit counts are those of
* design/lna_sizes.tcl, and a copy of each CF loads OUT.
vtest test 0 dc {vdd/2} ac 1
xcip gp 0 sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=48
xcfp gp test sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=3
xcin gn 0 sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=16
xcfn gn test sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=1
xcfp_load out 0 sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=3
xcfn_load out 0 sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=1
cload out 0 0.5p

* GP biased from VREFP, and a slow servo on GN that holds OUT at mid-supply
rgp gp vrefp 1e12
vmid mid 0 {vdd/2}
eerr err 0 out mid 10
rerr err servo 1e12
cservo servo 0 1
egn drive 0 servo 0 1
rgn drive gn 1e12
xdut vdd vss ibias gp gn out vrefp vcasp vcasn lna_ota

.control
op
ac dec 200 1meg 200meg
meas ac fu_hz when vdb(out)=0 fall=1
let fu_mhz = fu_hz*1e-6
print fu_mhz
.endc

.end
