# Declarations naming a layer that is no tap

cell clean_pair {
    ring body -layer ndiff -net B -encloses {{gate GA} {gate GB}}
}
