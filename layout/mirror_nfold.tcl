mirror::draw -device nfet -w 10 -l 4 -ratio {1 4 4} -fingers 2 -rows 3 -dummies 1 -cascode 1 -split 1
