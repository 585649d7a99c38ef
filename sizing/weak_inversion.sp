* Weak-inversion check of the OTA input pair

* supplies and bias
vdd vdd 0 1.2
vss vss 0 0
ibias vdd ibias 0.5u

* gates, GP on VREFP and GN on a servo that holds OUT at mid-supply
egp gp 0 vrefp 0 1
eerr gn 0 out mid 1000
vmid mid 0 0.6
cload out 0 0.5p

xdut vdd vss ibias gp gn out vrefp vcasp vcasn lna_ota

.control
op
let gm_id_m1 = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_id_m4 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
print gm_id_m1 gm_id_m4
.endc

.end
