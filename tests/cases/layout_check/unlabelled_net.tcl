# Declarations naming an internal net that no label names

cell internal_pair {
    pair centroid {gate GA drain DX} {gate GB drain DB}
}
