# Declarations whose finger counts are not two counts

cell internal_pair {
    pair centroid {gate GA drain DA} {gate GB drain DB} -fingers {2}
}
