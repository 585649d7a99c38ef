# Declarations naming a net the pair does not have

cell clean_pair {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GX}}
}
