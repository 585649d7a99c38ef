* Receive-channel OTA core

.subckt lna_ota VDD VSS IBIAS GP GN OUT VREFP VCASP VCASN

* input pair and cascodes
XM1 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=600
XM2 OUT VCASP XP VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 m=60
XM3 OUT VCASN XN VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=12
XM4 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.35 m=14

* cascoded mirror reference, its gate set through MG
XMP1 XR VREFP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=30
XMC1 D VCASP XR VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 m=3
XMPD VREFP VREFP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=1
XMG VREFP VCASN D VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1 m=1

* current sinks from IBIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 m=8
XMR D IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 m=38
XMS VCASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 m=8

* VCASP stack, a long replica of M2
XMPA1 VCASP VCASP PA1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA2 PA1 VCASP PA2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA3 PA2 VCASP PA3 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA4 PA3 VCASP PA4 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA5 PA4 VCASP PA5 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA6 PA5 VCASP PA6 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA7 PA6 VCASP PA7 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA8 PA7 VCASP PA8 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA9 PA8 VCASP PA9 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA10 PA9 VCASP PA10 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA11 PA10 VCASP PA11 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA12 PA11 VCASP PA12 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA13 PA12 VCASP PA13 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA14 PA13 VCASP PA14 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA15 PA14 VCASP PA15 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPA16 PA15 VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2

* VCASN leg source
XMPB1 VCASN VCASP PB1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB2 PB1 VCASP PB2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB3 PB2 VCASP PB3 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB4 PB3 VCASP PB4 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB5 PB4 VCASP PB5 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB6 PB5 VCASP PB6 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB7 PB6 VCASP PB7 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB8 PB7 VCASP PB8 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB9 PB8 VCASP PB9 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB10 PB9 VCASP PB10 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB11 PB10 VCASP PB11 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB12 PB11 VCASP PB12 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB13 PB12 VCASP PB13 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB14 PB13 VCASP PB14 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB15 PB14 VCASP PB15 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2
XMPB16 PB15 VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2

* VCASN diode stack
XMNA1 VCASN VCASN NA1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA2 NA1 VCASN NA2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA3 NA2 VCASN NA3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA4 NA3 VCASN NA4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA5 NA4 VCASN NA5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA6 NA5 VCASN NA6 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA7 NA6 VCASN NA7 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA8 NA7 VCASN NA8 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA9 NA8 VCASN NA9 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA10 NA9 VCASN NA10 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1
XMNA11 NA10 VCASN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1

* cascode bias decoupling, top plate on the bias net
XCP1 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCP2 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCP3 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCP4 VCASP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN1 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN2 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN3 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCN4 VCASN VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* reference loop compensation, top plate on VREFP
XCR1 VREFP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCR2 VREFP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCR3 VREFP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCR4 VREFP VDD sky130_fd_pr__cap_mim_m3_1 W=11 L=11

.ends lna_ota
