mirror::draw -device nfet -w 0.62 -l 7.9 -ratio {1} -fingers 2 -rows 1 -dummies 1 -cascode 0
