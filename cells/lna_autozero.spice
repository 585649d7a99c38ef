* Auto-zero loop

.subckt lna_autozero GP GN OUT SENSE VREF VREFP IBIAS AZH AZN HOLD COARSE CLOCK SETTLED VDDH VDD VSS

* GP pseudo-resistor from VREFP, wells on its middle node
XMPR1 GP PSEUDO PSEUDO PSEUDO sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMPR2 VREFP PSEUDO PSEUDO PSEUDO sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8

* GP short during the coarse phase, wells on VREFP so that no junction pulls GP afterwards. AZN high on the
* 1.2 V rail leaves XMSH only 50 mV from conducting at ff 85 C, so XMSH2, off at the 1.8 V rail from the end
* of the coarse phase, keeps GP from following VREFP while VREFP still settles after power-up.
XMSH GP AZN SHORT_MIDDLE VREFP sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35
XMSH2 SHORT_MIDDLE COARSE_B VREFP VREFP sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35

* Connect switch and its dummy on GN. The dummy has about 0.8 of the switches' gate area rather than half, because
* FEEDBACK now holds much less capacitance than GN, so more than half of their charge reaches GN.
XMCON1 FEEDBACK AZH GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCON2 FEEDBACK AZH GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMDUM GN AZH_B GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.55

* dummy gate in antiphase on the 1.8 V rail
XMIN AZH_B AZH VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIP AZH_B AZH VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35

* sense switch from OUT, hold switches to VREF
XMSEN OUT AZH SENSE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHIN SENSE HOLD VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMHFB FEEDBACK HOLD VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

* reference inverter
XMRN VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=20 m=8
XMRP VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 m=8

* coarse amplifier tail from IBIAS, one half for each input
XMAB PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2 m=3
XMAD1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAD2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAD3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAD4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT1 TAIL_SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT2 TAIL_SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT3 TAIL_SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT4 TAIL_SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT5 TAIL_SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT6 TAIL_SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT7 TAIL_REFERENCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT8 TAIL_REFERENCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT9 TAIL_REFERENCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT10 TAIL_REFERENCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT11 TAIL_REFERENCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAT12 TAIL_REFERENCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* Degeneration between the two tails, so that the coarse loop runs near 1 MHz with its full slew current
XMCD1 TAIL_SENSE VSS DEGENERATION VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=15
XMCD2 DEGENERATION VSS TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=15

* Amplifier input pair. Each half is 18 separate instances, because the kit draws one mismatch value for an
* instance whatever its m, and the PMOS needs about 90 um2 a side for 1.65 mV. Short fingers keep the source-gate
* voltage low enough for VREF at ss -40 C.
XMAP1 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP2 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP3 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP4 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP5 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP6 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP7 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP8 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP9 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP10 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP11 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP12 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP13 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP14 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP15 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP16 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP17 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAP18 MIRROR SENSE TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM1 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM2 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM3 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM4 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM5 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM6 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM7 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM8 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM9 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM10 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM11 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM12 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM13 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM14 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM15 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM16 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM17 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMAM18 COARSE_OUTPUT VREF TAIL_REFERENCE VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* coarse amplifier mirror load
XMAL1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=10
XMAL2 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=10
XMAO1 COARSE_OUTPUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=10
XMAO2 COARSE_OUTPUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=10

* coarse switch to the connect switch, with its half-size dummy and its gate driver on the 1.8 V rail
XMCS1 COARSE_OUTPUT COARSE FEEDBACK VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCS2 COARSE_OUTPUT COARSE FEEDBACK VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCSD FEEDBACK COARSE_B FEEDBACK VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCBN COARSE_B COARSE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMCBP COARSE_B COARSE VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35

* Coarse output rests on its own mirror while the coarse path is open, so that it does not swing with the
* error and pull VREF through the pair's overlap capacitance.
XMCR COARSE_OUTPUT COARSE_B MIRROR VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

* Two non-overlapping filter phases from CLOCK, both held low while HOLD is high. HOLD rises 20 ns after AZH
* falls, so no switch of the fine path moves while the connect switch opens. Each phase's inverse drives the
* dummies of its switches.
XMKBN CLOCK_B CLOCK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMKBP CLOCK_B CLOCK VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGAP1 PHASE_A_UPPER CLOCK VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGAP2 PHASE_A_LOWER PHASE_B_DELAYED PHASE_A_UPPER VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGAP3 PHASE_A HOLD PHASE_A_LOWER VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGAN1 PHASE_A CLOCK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMGAN2 PHASE_A PHASE_B_DELAYED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMGAN3 PHASE_A HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIA1N PHASE_A_B PHASE_A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIA1P PHASE_A_B PHASE_A VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMIA2N PHASE_A_DELAYED PHASE_A_B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIA2P PHASE_A_DELAYED PHASE_A_B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGBP1 PHASE_B_UPPER CLOCK_B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGBP2 PHASE_B_LOWER PHASE_A_DELAYED PHASE_B_UPPER VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGBP3 PHASE_B HOLD PHASE_B_LOWER VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMGBN1 PHASE_B CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMGBN2 PHASE_B PHASE_A_DELAYED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMGBN3 PHASE_B HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIB1N PHASE_B_B PHASE_B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIB1P PHASE_B_B PHASE_B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMIB2N PHASE_B_DELAYED PHASE_B_B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMIB2P PHASE_B_DELAYED PHASE_B_B VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35

* Filter inputs. The reference filter follows the SENSE filter's output in the coarse phase, so that it
* never draws its charge from VREF after power-up, and moves to VREF when the fine path takes over.
* The SENSE filter has the same input switches.
XMFI1 SENSE COARSE FILTER_INPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFI2 SENSE COARSE_B FILTER_INPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRI1 FILTER_OUTPUT COARSE REFERENCE_INPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRI2 VREF COARSE_B REFERENCE_INPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

* Switched-capacitor low-pass from SENSE to the fine pair, 3, 5, 1 and 1 units, with the pair's gates adding
* about three more at the output. Each switch is two devices and each dummy one.
XMFSS11 FILTER_INPUT PHASE_A FILTER_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSS12 FILTER_INPUT PHASE_A FILTER_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSS21 FILTER_SAMPLE PHASE_B FILTER_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSS22 FILTER_SAMPLE PHASE_B FILTER_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSS31 FILTER_STORE PHASE_A FILTER_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSS32 FILTER_STORE PHASE_A FILTER_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSS41 FILTER_TRANSFER PHASE_B FILTER_OUTPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSS42 FILTER_TRANSFER PHASE_B FILTER_OUTPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSD1 FILTER_SAMPLE PHASE_A_B FILTER_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSD2 FILTER_SAMPLE PHASE_B_B FILTER_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSD3 FILTER_STORE PHASE_B_B FILTER_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSD4 FILTER_STORE PHASE_A_B FILTER_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSD5 FILTER_TRANSFER PHASE_A_B FILTER_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSD6 FILTER_TRANSFER PHASE_B_B FILTER_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFSD7 FILTER_OUTPUT PHASE_B_B FILTER_OUTPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XCFS1 FILTER_SAMPLE VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=3
XCFS2 FILTER_STORE VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=5
XCFS3 FILTER_TRANSFER VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1
XCFS4 FILTER_OUTPUT VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1

* identical filter from VREF, so that the switches' charge is common to both inputs
XMRSS11 REFERENCE_INPUT PHASE_A REFERENCE_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSS12 REFERENCE_INPUT PHASE_A REFERENCE_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSS21 REFERENCE_SAMPLE PHASE_B REFERENCE_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSS22 REFERENCE_SAMPLE PHASE_B REFERENCE_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSS31 REFERENCE_STORE PHASE_A REFERENCE_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSS32 REFERENCE_STORE PHASE_A REFERENCE_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSS41 REFERENCE_TRANSFER PHASE_B REFERENCE_OUTPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSS42 REFERENCE_TRANSFER PHASE_B REFERENCE_OUTPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSD1 REFERENCE_SAMPLE PHASE_A_B REFERENCE_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSD2 REFERENCE_SAMPLE PHASE_B_B REFERENCE_SAMPLE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSD3 REFERENCE_STORE PHASE_B_B REFERENCE_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSD4 REFERENCE_STORE PHASE_A_B REFERENCE_STORE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSD5 REFERENCE_TRANSFER PHASE_A_B REFERENCE_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSD6 REFERENCE_TRANSFER PHASE_B_B REFERENCE_TRANSFER VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMRSD7 REFERENCE_OUTPUT PHASE_B_B REFERENCE_OUTPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XCRS1 REFERENCE_SAMPLE VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=3
XCRS2 REFERENCE_STORE VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=5
XCRS3 REFERENCE_TRANSFER VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1
XCRS4 REFERENCE_OUTPUT VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1

* fine amplifier tail, off while HOLD is high
XMFT1 FINE_SUPPLY PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=7.5 L=1
XMFTS FINE_TAIL HOLD FINE_SUPPLY VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35

* fine amplifier pair
XMFP1 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP2 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP3 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP4 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP5 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP6 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP7 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP8 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP9 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP10 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP11 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP12 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP13 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP14 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP15 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP16 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP17 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFP18 FINE_MIRROR FILTER_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM1 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM2 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM3 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM4 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM5 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM6 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM7 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM8 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM9 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM10 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM11 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM12 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM13 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM14 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM15 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM16 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM17 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1
XMFM18 FINE_OUTPUT REFERENCE_OUTPUT FINE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1

* fine amplifier mirror load
XMFL1 FINE_MIRROR FINE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10
XMFO1 FINE_OUTPUT FINE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10

* Fine output integrates on its own capacitor and reaches the connect switch through a ninth of it, so the
* fine loop is slow at a current that keeps the mirror pole above it. A switched capacitor of 1 MOhm in
* series with the integrating capacitor adds the zero that keeps the loop damped.
XCFC FEEDBACK FINE_OUTPUT sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1
XCFI INTEGRATOR VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=8
XCFR LEAD VSS sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 m=1
XMFZA1 FINE_OUTPUT PHASE_A LEAD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFZA2 FINE_OUTPUT PHASE_A LEAD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFZB1 LEAD PHASE_B INTEGRATOR VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFZB2 LEAD PHASE_B INTEGRATOR VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFZD1 FINE_OUTPUT PHASE_A_B FINE_OUTPUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFZD2 LEAD PHASE_A_B LEAD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFZD3 LEAD PHASE_B_B LEAD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFZD4 INTEGRATOR PHASE_B_B INTEGRATOR VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

* fine output and integrator rest at the mirror's level in the coarse phase
XMFR1 FINE_OUTPUT COARSE FINE_MIRROR VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMFR2 INTEGRATOR COARSE FINE_MIRROR VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35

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

.ends lna_autozero
