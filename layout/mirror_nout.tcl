mirror::draw -device nfet -w 5 -l 2 -ratio {1 8} -fingers 2 -rows 3 -dummies 1 -cascode 0
