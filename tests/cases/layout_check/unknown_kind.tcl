# Declarations naming a structure kind the check does not know

cell clean_pair {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}}
    shield centroid {gate GA} {gate GB}
}
