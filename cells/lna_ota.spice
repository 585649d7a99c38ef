* Receive-channel OTA core

.subckt lna_ota VDD VSS IBIAS GP GN OUT VREFP VCASP VCASN

* input pair and cascodes
XM1 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=400
XM2 OUT VCASP XP VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=60
XM3 OUT VCASN XN VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=20
XM4 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 m=14

* low-voltage cascode mirror reference
XMP1 XR VREFP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 m=20
XMC1 VREFP VCASP XR VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=3

* current sinks from IBIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=6
XMR VREFP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=17
XMS VCASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=6

* VCASP diode stack
XMPA1 VCASP VCASP PA1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
XMPA2 PA1 VCASP PA2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
XMPA3 PA2 VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1

* VCASN leg source
XMPB1 VCASN VCASP PB1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
XMPB2 PB1 VCASP PB2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
XMPB3 PB2 VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1

* VCASN diode stack
XMNA1 VCASN VCASN NA1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA2 NA1 VCASN NA2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA3 NA2 VCASN NA3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA4 NA3 VCASN NA4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA5 NA4 VCASN NA5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA6 NA5 VCASN NA6 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA7 NA6 VCASN NA7 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA8 NA7 VCASN NA8 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA9 NA8 VCASN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1

* cascode bias decoupling, top plate on the bias net
XCP1 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCP2 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCP3 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCP4 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN1 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN2 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN3 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN4 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11

.ends lna_ota
