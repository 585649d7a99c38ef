# Declarations with an unclosed brace

cell clean_pair {
    ring body -layer psubdiff -net B -encloses {{gate GA} {gate GB}
    pair centroid {gate GA} {gate GB}
}
