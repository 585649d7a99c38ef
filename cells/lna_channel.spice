* Receive channel

.subckt lna_channel IN OUT IBIAS AZH AZN HOLD SETTLED VDDH VDD VSS

* OTA core
XCORE VDD VSS IBIAS GP GN OUT VREFP VCASP VCASN lna_ota

* split capacitors, second-pole resistors and their bias
XCAPACITORS GP GN IN OUT IBIAS VDDH VSS lna_capacitors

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

* Window comparator on SENSE, which is OUT during the slot, against VREF. Each input pair balances where the
* weak-inversion currents of its 54 and 42 fingers cross, 10 mV from VREF at 27 C, so the window grows with
* absolute temperature.
XMWT1 HIGH_TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMWT2 HIGH_TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMWT3 LOW_TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMWT4 LOW_TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* high side input stage
XMHA1 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA2 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA3 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA4 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA5 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA6 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA7 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA8 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA9 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA10 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA11 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA12 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA13 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA14 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA15 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA16 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA17 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA18 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA19 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA20 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA21 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA22 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA23 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA24 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA25 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA26 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA27 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA28 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA29 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA30 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA31 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA32 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA33 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA34 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA35 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA36 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA37 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA38 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA39 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA40 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA41 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA42 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA43 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA44 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA45 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA46 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA47 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA48 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA49 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA50 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA51 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA52 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA53 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHA54 HIGH_MIRROR SENSE HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB1 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB2 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB3 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB4 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB5 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB6 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB7 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB8 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB9 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB10 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB11 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB12 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB13 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB14 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB15 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB16 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB17 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB18 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB19 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB20 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB21 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB22 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB23 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB24 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB25 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB26 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB27 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB28 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB29 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB30 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB31 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB32 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB33 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB34 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB35 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB36 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB37 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB38 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB39 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB40 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB41 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHB42 HIGH_STAGE VREF HIGH_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMHL1 HIGH_MIRROR HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHL2 HIGH_MIRROR HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHL3 HIGH_MIRROR HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHL4 HIGH_MIRROR HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHL5 HIGH_MIRROR HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHL6 HIGH_MIRROR HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHO1 HIGH_STAGE HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHO2 HIGH_STAGE HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHO3 HIGH_STAGE HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHO4 HIGH_STAGE HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHO5 HIGH_STAGE HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHO6 HIGH_STAGE HIGH_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20

* high side gain stage, low when OUT is 10 mV or more above VREF
XMHG1 NOT_ABOVE HIGH_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHG2 NOT_ABOVE HIGH_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHG3 NOT_ABOVE HIGH_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHG4 NOT_ABOVE HIGH_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHG5 NOT_ABOVE HIGH_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHG6 NOT_ABOVE HIGH_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMHS NOT_ABOVE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* low side input stage
XMLA1 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA2 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA3 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA4 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA5 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA6 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA7 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA8 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA9 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA10 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA11 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA12 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA13 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA14 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA15 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA16 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA17 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA18 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA19 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA20 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA21 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA22 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA23 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA24 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA25 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA26 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA27 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA28 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA29 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA30 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA31 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA32 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA33 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA34 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA35 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA36 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA37 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA38 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA39 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA40 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA41 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLA42 LOW_STAGE SENSE LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB1 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB2 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB3 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB4 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB5 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB6 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB7 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB8 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB9 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB10 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB11 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB12 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB13 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB14 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB15 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB16 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB17 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB18 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB19 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB20 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB21 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB22 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB23 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB24 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB25 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB26 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB27 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB28 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB29 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB30 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB31 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB32 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB33 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB34 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB35 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB36 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB37 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB38 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB39 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB40 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB41 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB42 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB43 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB44 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB45 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB46 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB47 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB48 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB49 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB50 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB51 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB52 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB53 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLB54 LOW_MIRROR VREF LOW_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMLL1 LOW_MIRROR LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLL2 LOW_MIRROR LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLL3 LOW_MIRROR LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLL4 LOW_MIRROR LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLL5 LOW_MIRROR LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLL6 LOW_MIRROR LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLO1 LOW_STAGE LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLO2 LOW_STAGE LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLO3 LOW_STAGE LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLO4 LOW_STAGE LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLO5 LOW_STAGE LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLO6 LOW_STAGE LOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20

* low side gain stage, low when OUT is 10 mV or more below VREF
XMLG1 NOT_BELOW LOW_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLG2 NOT_BELOW LOW_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLG3 NOT_BELOW LOW_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLG4 NOT_BELOW LOW_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLG5 NOT_BELOW LOW_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLG6 NOT_BELOW LOW_STAGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20
XMLS NOT_BELOW PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* outside the window when either side is out
XMNP1 OUTSIDE NOT_ABOVE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNP2 OUTSIDE NOT_BELOW VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNN1 OUTSIDE NOT_ABOVE NAND_MIDDLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNN2 NAND_MIDDLE NOT_BELOW VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

* latch, open while AZH is high and holding from its fall through the receive
XMLTN1 OUTSIDE AZH LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMLTP1 OUTSIDE AZH_B LATCH VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMLIN1 SETTLED LATCH VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMLIP1 SETTLED LATCH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMLIN2 LATCH_FEEDBACK SETTLED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMLIP2 LATCH_FEEDBACK SETTLED VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMLTN2 LATCH_FEEDBACK AZH_B LATCH VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMLTP2 LATCH_FEEDBACK AZH LATCH VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35

.ends lna_channel
