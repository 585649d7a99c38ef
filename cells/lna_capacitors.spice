* Split capacitors and second-pole resistors

.subckt lna_capacitors GP GN IN OUT IBIAS VDDH VSS

* split input and feedback capacitors, top plate on the gate node
XCIP GP IN sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=48
XCFP GP FEEDBACK_P sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=3
XCIN GN IN sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=16
XCFN GN FEEDBACK_N sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7 m=1

* Second-pole resistors in series with each CF, triode NMOS whose gate rides on OUT through the diode
* XMPOLED, so that their source-gate voltage is the diode's and follows its current, not the output level.
* The GN side is three GP-side devices in series for its third of the capacitance.
XMPOLEP OUT RESISTOR_GATE FEEDBACK_P VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.7
XMPOLEN1 OUT RESISTOR_GATE POLE_N1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.65
XMPOLEN2 POLE_N1 RESISTOR_GATE POLE_N2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.65
XMPOLEN3 POLE_N2 RESISTOR_GATE FEEDBACK_N VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.65
XMPOLED RESISTOR_GATE RESISTOR_GATE OUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8

* resistor bias from IBIAS, sourced from VDDH because the gate sits above VDD
XMPOLEB1 RESISTOR_BIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2
XMPOLEB2 RESISTOR_BIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=2
XMPOLEM RESISTOR_BIAS RESISTOR_BIAS VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=1 L=4
XMPOLES1 RESISTOR_GATE RESISTOR_BIAS VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=1 L=4
XMPOLES2 RESISTOR_GATE RESISTOR_BIAS VDDH VDDH sky130_fd_pr__pfet_01v8_lvt W=1 L=4

* Dummy units of the array, both plates on VSS. The ring of 40 and the 9 places left inside the 7 by 11
* active grid follow the layout's grid, so their count is not part of the size table.
XCD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD24 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD29 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD30 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD31 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD32 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD33 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD34 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD35 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD36 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD37 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD38 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD39 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD40 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD41 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD42 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD43 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD44 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD45 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD46 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD47 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD48 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7
XCD49 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4.7 L=4.7

.ends lna_capacitors
