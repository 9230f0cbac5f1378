mirror::draw -device nfet -w 0.5 -l 6.4 -ratio {1} -fingers 2 -rows 1 -dummies 1 -cascode 0
