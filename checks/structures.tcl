# Declared layout structures

# Common-centroid pairs
cell pair_2 {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    pair centroid {gate GA} {gate GB}
    dummies rows -devices {{gate GA} {gate GB}}
}

cell pair_4 {
    ring body -layer nsubdiff -net B -encloses {{gate GA} {gate GB}} -well nwell
    pair centroid {gate GA} {gate GB}
    dummies rows -devices {{gate GA} {gate GB}}
}

cell pair_8 {
    ring body -layer nsubdiff -net B -encloses {{gate GA} {gate GB}} -well nwell
    pair centroid {gate GA} {gate GB}
    dummies rows -devices {{gate GA} {gate GB}}
}

# Interdigitated mirrors
cell mirror_1 {
    ring body -layer psubdiff -net B -encloses {{drain DIN} {drain DOUT}}
    mirror centroid {drain DIN} {drain DOUT}
    dummies rows -devices {{drain DIN} {drain DOUT}}
}

cell mirror_4 {
    ring body -layer psubdiff -net B -encloses {{drain DIN} {drain DOUT}}
    mirror centroid {drain DIN} {drain DOUT}
    dummies rows -devices {{drain DIN} {drain DOUT}}
}

cell mirror_20 {
    ring body -layer nsubdiff -net B -encloses {{drain DIN} {drain DOUT}} -well nwell
    mirror centroid {drain DIN} {drain DOUT}
    dummies rows -devices {{drain DIN} {drain DOUT}}
}

# MIM unit arrays, their dummy units on VSS
cell capacitor_4 {
    pair centroid {top TOP bottom BOTA} {top TOP bottom BOTB}
    dummies ring -net VSS -devices {{top TOP}}
}

cell capacitor_16 {
    pair centroid {top TOP bottom BOTA} {top TOP bottom BOTB}
    dummies ring -net VSS -devices {{top TOP}}
}

cell capacitor_channel {
    pair positive {top GP bottom IN} {top GP bottom OUT}
    pair negative {top GN bottom IN} {top GN bottom OUT}
    pair inputs {top GP bottom IN} {top GN bottom IN}
    pair feedback {top GP bottom OUT} {top GN bottom OUT}
    dummies ring -net VSS -devices {{top GP} {top GN}}
}

# Guard rings with taps
cell ring_small {
    ring tap -layer psubdiff -net TAP
}

cell ring_medium {
    ring tap -layer nsubdiff -net TAP -well nwell
}

cell ring_large {
    ring tap -layer psubdiff -net TAP
}

# Deep n-well enclosures, the p-well tap ring inside the n-well tap ring
cell enclosure_small {
    ring well -layer nsubdiff -net NW -well dnwell
    ring body -layer psubdiff -net PW -inside well
}

cell enclosure_medium {
    ring well -layer nsubdiff -net NW -well dnwell
    ring body -layer psubdiff -net PW -inside well
}

cell enclosure_large {
    ring well -layer nsubdiff -net NW -well dnwell
    ring body -layer psubdiff -net PW -inside well
}

# OTA core. The PMOS bands share their n-tap rings, the lowest with the
# deep n-well tap, and the NMOS bands have p-tap rings inside the deep
# n-well. MP1 is told from the MPD diode by its drain, and MR from MB and
# MS by having neither IBIAS nor VCASP on its diffusions, because XR and D
# carry no label.
cell lna_ota {
    ring substrate -layer psubdiff -net VSS -encloses {{model *fet*}}
    ring pmos -layer nsubdiff -net VDD -encloses {{model *pfet*}} -inside substrate -well nwell
    ring deep_nwell -layer nsubdiff -net VDD -encloses {{model *nfet*}} -inside substrate -well dnwell
    ring nmos -layer psubdiff -net VSS -encloses {{model *nfet*}} -excludes {{model *pfet*}} -inside deep_nwell
    pair input {gate GP} {gate VREFP !drain VREFP}
    mirror sink_reference {gate IBIAS drain IBIAS} {gate IBIAS !drain IBIAS !drain VCASP}
    mirror sink_output {gate IBIAS drain IBIAS} {gate IBIAS drain VCASP}
    dummies rows -devices {{model *fet*}}
}

# Channel capacitor cell. The substrate ring holds the array, the resistor
# row and the sinks, and the PMOS mirror has its own n-tap ring on VDDH. CF
# is told from CI by a bottom plate other than IN, since the feedback plates
# carry no label.
cell lna_capacitors {
    ring substrate -layer psubdiff -net VSS -encloses {{model *fet*} {model *cap_mim*}}
    ring mirror -layer nsubdiff -net VDDH -encloses {{model *pfet*}} -excludes {{model *nfet*}} -inside substrate -well nwell
    pair positive {top GP bottom IN} {top GP !bottom IN}
    pair negative {top GN bottom IN} {top GN !bottom IN}
    pair inputs {top GP bottom IN} {top GN bottom IN}
    pair feedback {top GP !bottom IN} {top GN !bottom IN}
    dummies ring -net VSS -devices {{top GP} {top GN}}
    dummies rows -devices {{model *fet*}}
}

# Auto-zero cell. Its NMOS rows have p-tap rings inside the deep n-well, and
# its PMOS rows and pairs sit in n-tap rings on VDD, on VDDH for the clock
# logic, on VREFP for the GP short and on the pseudo-resistor's own node.
# Every routed internal net carries a label, so the pairs and mirrors on
# internal nets are picked by name.
cell lna_autozero {
    ring substrate -layer psubdiff -net VSS -encloses {{model *fet*} {model *cap_mim*}}
    ring deep_nwell -layer nsubdiff -net VDD -encloses {{model *nfet*}} -inside substrate -well dnwell
    ring nmos -layer psubdiff -net VSS -encloses {{model *nfet*}} -excludes {{model *pfet*}} -inside deep_nwell
    ring pmos -layer nsubdiff -net VDD -encloses {{model *pfet* source VDD}} -inside substrate -well nwell
    ring high_side -layer nsubdiff -net VDDH -encloses {{model *pfet* source VDDH}} -excludes {{model *nfet*} {model *pfet* source VDD}} -inside substrate -well nwell
    ring short -layer nsubdiff -net VREFP -encloses {{gate AZN}} -excludes {{model *nfet*} {model *pfet* source VDD}} -inside substrate -well nwell
    ring pseudo -layer nsubdiff -encloses {{model *pfet* source GP !gate AZN}} -excludes {{gate AZN}} -inside substrate -well nwell
    pair coarse {gate SENSE drain MIRROR} {gate VREF drain COARSE_OUTPUT} -fingers {18 18}
    pair fine {gate FILTER_OUTPUT source FINE_TAIL} {gate REFERENCE_OUTPUT source FINE_TAIL} -fingers {18 18}
    pair high_window {gate SENSE source HIGH_TAIL} {gate VREF source HIGH_TAIL} -fingers {54 42}
    pair low_window {gate SENSE source LOW_TAIL} {gate VREF source LOW_TAIL} -fingers {42 54}
    mirror coarse_load {gate MIRROR drain MIRROR} {gate MIRROR drain COARSE_OUTPUT} -fingers {2 2}
    mirror fine_load {gate FINE_MIRROR drain FINE_MIRROR} {gate FINE_MIRROR drain FINE_OUTPUT} -fingers {2 2}
    mirror high_load {gate HIGH_MIRROR drain HIGH_MIRROR} {gate HIGH_MIRROR drain HIGH_STAGE} -fingers {6 6}
    mirror low_load {gate LOW_MIRROR drain LOW_MIRROR} {gate LOW_MIRROR drain LOW_STAGE} -fingers {6 6}
    dummies rows -devices {{model *fet*}}
}
