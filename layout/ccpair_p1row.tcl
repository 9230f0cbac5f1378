ccpair::draw -device pfet -w 5 -l 1 -fingers 8 -rows 1 -dummies 2 -pattern {ABBA} -source split
