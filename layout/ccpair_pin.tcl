ccpair::draw -device pfet -w 10 -l 2 -fingers 20 -rows 2 -dummies 1 -pattern {ABBA BAAB} -source split
