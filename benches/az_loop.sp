* Auto-zero loop gain, broken at the amplifier input

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
ibias vdd ibias 0.5u

* transducer side and load
vin in 0 0.6
cload out 0 0.5p

* slot phase
vazh azh 0 {vddh}
vhold hold 0 0
vazn azn 0 0
vcoarse coarse 0 {vddh}
vclock clock 0 0

* SENSE follows OUT at DC through the inductor and takes the test signal through the capacitor
lbreak out sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1

* The netlist is the open-loop copy that make crossings writes, with SENSE as a tenth port.
xdut in out ibias azh azn hold coarse clock settled vddh vdd vss sense lna_channel

.control
op
ac dec 20 1k 200meg
let loop = -v(out)/v(sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_phase at=unity_hz
let unity_mhz = unity_hz/1e6
let margin_deg = 180 + phase_deg
print unity_mhz margin_deg
.endc

.end
