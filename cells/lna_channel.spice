* Receive channel

.subckt lna_channel IN OUT IBIAS AZH AZN HOLD COARSE CLOCK SETTLED VDDH VDD VSS

* OTA core
XCORE VDD VSS IBIAS GP GN OUT VREFP VCASP VCASN lna_ota

* split capacitors, second-pole resistors and their bias
XCAPACITORS GP GN IN OUT IBIAS VDDH VSS lna_capacitors

* auto-zero loop, window comparators and settled flag
XAUTOZERO GP GN OUT SENSE VREF VREFP IBIAS AZH AZN HOLD COARSE CLOCK SETTLED VDDH VDD VSS lna_autozero

.ends lna_channel
