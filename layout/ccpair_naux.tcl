ccpair::draw -device nfet -w 0.5 -l 4 -fingers 4 -rows 2 -dummies 1 -pattern {ABBA BAAB} -source common
