# Layout check test declarations

cell clean_pair {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    pair centroid {gate GA} {gate GB}
    dummies rows -devices {{gate GA} {gate GB}}
}

cell missing_dummy {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    pair centroid {gate GA} {gate GB}
    dummies rows -devices {{gate GA} {gate GB}}
}

cell narrow_dummy {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    dummies rows -devices {{gate GA} {gate GB}}
}

cell ring_gap {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    pair centroid {gate GA} {gate GB}
}

cell deleted_ring {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    pair centroid {gate GA} {gate GB}
}

cell off_centre {
    pair centroid {gate GA} {gate GB}
}

cell one_step {
    pair centroid {gate GA} {gate GB}
}

cell two_steps {
    pair centroid {gate GA} {gate GB}
}

cell small_offset_first {
    pair lower {gate GA} {gate GB}
    pair upper {gate GC} {gate GD}
}

cell large_offset_first {
    pair lower {gate GA} {gate GB}
    pair upper {gate GC} {gate GD}
}

cell shorted_ports {
    pair centroid {gate GA} {gate GB}
}

cell nested_rings {
    ring outer -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    ring inner -layer psubdiff -net B -encloses {{gate GA} {gate GB}} -inside outer
}

cell inner_ring_deleted {
    ring outer -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    ring inner -layer psubdiff -net B -encloses {{gate GA} {gate GB}} -inside outer
}

cell enclosure {
    ring well -layer nsubdiff -net NW -well dnwell
    ring body -layer psubdiff -net PW -inside well
}

cell enclosure_without_dnwell {
    ring well -layer nsubdiff -net NW -well dnwell
    ring body -layer psubdiff -net PW -inside well
}

cell swapped_enclosure {
    ring well -layer nsubdiff -net NW
    ring body -layer psubdiff -net PW -inside well
}

cell banded_rows {
    ring bands -layer psubdiff -net B -encloses {{gate GA} {gate GB} {gate GC} {gate GD}}
}

cell shared_strip_removed {
    ring bands -layer psubdiff -net B -encloses {{gate GA} {gate GB} {gate GC} {gate GD}}
}

cell banded_strip_removed {
    ring lower -layer psubdiff -net B -encloses {{gate GA} {gate GB}} -excludes {{gate GC} {gate GD}}
    ring upper -layer psubdiff -net B -encloses {{gate GC} {gate GD}} -excludes {{gate GA} {gate GB}}
}

cell cap_ring {
    dummies ring -net VSS -devices {{top TOP}}
}

cell cap_ring_gap {
    dummies ring -net VSS -devices {{top TOP}}
}

cell array_ring {
    dummies ring -net VSS -devices {{top TOP}}
}

cell array_corner_deleted {
    dummies ring -net VSS -devices {{top TOP}}
}

# Pairs and mirrors on internal nets, which carry labels that are not ports
cell internal_pair {
    pair centroid {gate GA drain DA} {gate GB drain DB} -fingers {2 2}
}

cell swapped_pair {
    pair centroid {gate GA drain DA} {gate GB drain DB} -fingers {2 2}
}

cell internal_mirror {
    mirror centroid {gate GA drain DA} {gate GB drain DB} -fingers {3 2}
}

cell missing_finger {
    mirror centroid {gate GA drain DA} {gate GB drain DB} -fingers {3 2}
}
