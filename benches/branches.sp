* Supply current and its branches in the slot and the receive

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* slot phase first, the receive is set with alter
vazh azh 0 {vddh}
vhold hold 0 0
vazn azn 0 0
vcoarse coarse 0 {vddh}
vclock clock 0 0

* GN servo for the receive, where no DC path sets GN. It holds OUT at VREF through 1 TOhm and is off in the slot.
vservo offset 0 0
eservo servo offset out xdut.vref 0
rservo servo xdut.gn 1e12

xdut in out ibias azh azn hold coarse clock settled vddh vdd vss lna_channel

.control
* The device names below exist in the schematic only, so run this bench on the schematics of the channel,
* the auto-zero cell, the capacitor cell and the core, never on an extracted netlist. The kit's PMOS report
* [id] as a positive current from source to drain, so the branches are summed without a sign change.
let high_side = @vddh[dc]
let low_side = @vdd[dc]
let bias_ua = @ibias[dc]*1e6

op
let idd_slot_ua = -(i(vdd) + i(vddh))*1e6

* OTA core: input pair, mirror reference and its diode, tops of the VCASP and VCASN stacks
let core_ua = 1e6*(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmpa16.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmpb16.msky130_fd_pr__pfet_01v8_lvt[id])

* reference inverter
let reference_ua = 1e6*@m.xdut.xautozero.xmrp.msky130_fd_pr__pfet_01v8_lvt[id]

* amplifier tail diode
let diode_ua = 1e6*(@m.xdut.xautozero.xmad1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmad2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmad3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmad4.msky130_fd_pr__pfet_01v8_lvt[id])

* coarse and fine amplifier tails
let tail_ua = 1e6*(@m.xdut.xautozero.xmat1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat5.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat6.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat7.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat8.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat9.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat10.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat12.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmft1.msky130_fd_pr__pfet_01v8_lvt[id])

* window comparator tails and gain-stage sources, flag logic
let window_ua = 1e6*(@m.xdut.xautozero.xmwt1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmwt2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmwt3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmwt4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmhs.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmls.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmnp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmnp2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmlip1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmlip2.msky130_fd_pr__pfet_01v8_lvt[id])

* second-pole resistor bias from VDDH
let pole_ua = 1e6*(@m.xdut.xcapacitors.xmpolem.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcapacitors.xmpoles1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcapacitors.xmpoles2.msky130_fd_pr__pfet_01v8_lvt[id])

let branches_slot_ua = core_ua + reference_ua + diode_ua + tail_ua + window_ua + pole_ua + bias_ua
print core_ua reference_ua diode_ua tail_ua window_ua pole_ua bias_ua
print idd_slot_ua branches_slot_ua

* Switch to the receive and close the GN servo
alter vazh dc = 0
alter vhold dc = $&high_side
alter vazn dc = $&low_side
alter vcoarse dc = 0
alter eservo gain = 1e6
op
let idd_receive_ua = -(i(vdd) + i(vddh))*1e6
let core_ua = 1e6*(@m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmpa16.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xmpb16.msky130_fd_pr__pfet_01v8_lvt[id])
let reference_ua = 1e6*@m.xdut.xautozero.xmrp.msky130_fd_pr__pfet_01v8_lvt[id]
let diode_ua = 1e6*(@m.xdut.xautozero.xmad1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmad2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmad3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmad4.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_ua = 1e6*(@m.xdut.xautozero.xmat1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat5.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat6.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat7.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat8.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat9.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat10.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmat12.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmft1.msky130_fd_pr__pfet_01v8_lvt[id])
let window_ua = 1e6*(@m.xdut.xautozero.xmwt1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmwt2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmwt3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmwt4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmhs.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmls.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmnp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmnp2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmlip1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xautozero.xmlip2.msky130_fd_pr__pfet_01v8_lvt[id])
let pole_ua = 1e6*(@m.xdut.xcapacitors.xmpolem.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcapacitors.xmpoles1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcapacitors.xmpoles2.msky130_fd_pr__pfet_01v8_lvt[id])
let branches_receive_ua = core_ua + reference_ua + diode_ua + tail_ua + window_ua + pole_ua + bias_ua
print core_ua reference_ua diode_ua tail_ua window_ua pole_ua bias_ua
let out_receive_mv = (v(out) - v(xdut.vref))*1e3
print idd_receive_ua branches_receive_ua out_receive_mv

* Report the larger phase, as the az bench does. The slot's figures stay in the plot of the first op.
let idd_ua = op1.idd_slot_ua
let branches_ua = op1.branches_slot_ua
if idd_receive_ua > op1.idd_slot_ua
  let idd_ua = idd_receive_ua
  let branches_ua = branches_receive_ua
end
print idd_ua branches_ua
.endc

.end
