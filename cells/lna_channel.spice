* Receive channel

.subckt lna_channel IN OUT IBIAS AZH AZN HOLD VDDH VDD VSS

* OTA core
XCORE VDD VSS IBIAS GP GN OUT VREFP VCASP VCASN lna_ota

* split input and feedback capacitors, top plate on the gate node
XCIP GP IN sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=48
XCFP GP OUT sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=3
XCIN GN IN sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=16
XCFN GN OUT sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1

* GP pseudo-resistor from VREFP, wells on its middle node
XMPR1 GP PSEUDO PSEUDO PSEUDO sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMPR2 VREFP PSEUDO PSEUDO PSEUDO sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8

* GP short during the slot, well on VREFP so that no junction pulls GP in the receive
XMSH GP AZN VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35

* connect switch and its half-size dummy on GN
XMCON1 FEEDBACK AZH GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCON2 FEEDBACK AZH GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMDUM GN AZH_B GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

* dummy gate in antiphase on the 1.8 V rail
XMIN AZH_B AZH VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIP AZH_B AZH VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35

* sense switch from OUT, hold switches to VREF
XMSEN OUT AZH SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHIN SENSE HOLD VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHFB FEEDBACK HOLD VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

* reference inverter
XMRN VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMRP VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* amplifier tail from IBIAS
XMAB PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 m=3
XMAD1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAD2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAD3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAD4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT4 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* Amplifier input pair. Each half is 18 separate instances, because the kit draws one mismatch value for an
* instance whatever its m, and the PMOS needs about 90 um2 a side for 1.65 mV. Short fingers keep the source-gate
* voltage low enough for VREF at ss -40 C.
XMAP1 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP2 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP3 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP4 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP5 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP6 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP7 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP8 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP9 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP10 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP11 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP12 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP13 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP14 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP15 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP16 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP17 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP18 MIRROR SENSE TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM1 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM2 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM3 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM4 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM5 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM6 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM7 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM8 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM9 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM10 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM11 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM12 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM13 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM14 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM15 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM16 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM17 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM18 FEEDBACK VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* amplifier mirror load
XMAL1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMAL2 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMAO1 FEEDBACK MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMAO2 FEEDBACK MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20

.ends lna_channel
