mirror::draw -device nfet -w 5 -l 2 -ratio {1 4} -fingers 2 -rows 1 -dummies 1 -cascode 0
