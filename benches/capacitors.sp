* Capacitor ratio of each gate and output coupling of the capacitor cell

* supplies and bias, IBIAS into a diode like the core's XMB
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 m=8

* gate nodes, IN and OUT on sources near their receive levels
vgp gp 0 dc {0.78*vdd} ac 0
vgn gn 0 dc {vdd/2} ac 0
vin in 0 dc {vdd/2} ac 1
vout out 0 dc {vdd/2} ac 0

* Bottom plates of both CF groups, held at OUT's level only for the coupling run. Left at 1e15 Ohm they
* load nothing.
vplate plate 0 dc {vdd/2} ac 0
rplate_p plate xdut.feedback_p 1e15
rplate_n plate xdut.feedback_n 1e15

xdut gp gn in out ibias vddh vss lna_capacitors

.control
op

* Input capacitors from the gate currents with IN driven at 100 kHz
ac lin 1 100k 100k
let omega = 2*pi*frequency
let ci_p_ff = imag(i(vgp))/omega*1e15
let ci_n_ff = imag(i(vgn))/omega*1e15
echo "ci_p_ff = $&ci_p_ff"
echo "ci_n_ff = $&ci_n_ff"
set ci_p = "$&ci_p_ff"
set ci_n = "$&ci_n_ff"

* Feedback capacitors with OUT driven through the resistors. At 100 kHz each resistor is under 0.5% of its
* CF's impedance, so the bottom plates follow OUT and the figure holds every OUT-side wire as well.
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 100k 100k
let omega = 2*pi*frequency
let cf_p_ff = imag(i(vgp))/omega*1e15
let cf_n_ff = imag(i(vgn))/omega*1e15
echo "cf_p_ff = $&cf_p_ff"
echo "cf_n_ff = $&cf_n_ff"
set cf_p = "$&cf_p_ff"
set cf_n = "$&cf_n_ff"

* Coupling from OUT to each gate that bypasses the resistors, with both bottom plates held
alter rplate_p = 1e-3
alter rplate_n = 1e-3
op
ac lin 1 100k 100k
let omega = 2*pi*frequency
let out_gp_ff = imag(i(vgp))/omega*1e15
let out_gn_ff = imag(i(vgn))/omega*1e15
echo "out_gp_ff = $&out_gp_ff"
echo "out_gn_ff = $&out_gn_ff"

* Ratios against 16 on each gate
let ratio_p = $ci_p/$cf_p
let ratio_n = $ci_n/$cf_n
let error_p_pct = 100*abs(ratio_p/16 - 1)
let error_n_pct = 100*abs(ratio_n/16 - 1)
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "error_p_pct = $&error_p_pct"
echo "error_n_pct = $&error_n_pct"
.endc

.end
