* Capacitance ratio of the 16:1 MIM unit array

* top plate driven, both bottom plates and VSS at ac ground
vtop top 0 dc {vdd/2} ac 1
vbota bota 0 0
vbotb botb 0 0
vss vss 0 0

xdut top bota botb vss capacitor_16

.control
* capacitances from the bottom plate currents at 1 MHz
ac lin 1 1meg 1meg
let c_a_ff = imag(i(vbota))/(2*pi*1e6)*1e15
let c_b_ff = imag(i(vbotb))/(2*pi*1e6)*1e15
let ratio = c_a_ff/c_b_ff
let error_pct = 100*abs(ratio/16 - 1)
echo "c_a_ff = $&c_a_ff"
echo "c_b_ff = $&c_b_ff"
echo "ratio = $&ratio"
echo "error_pct = $&error_pct"
.endc

.end
