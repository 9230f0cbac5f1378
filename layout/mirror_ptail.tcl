mirror::draw -device pfet -w 6 -l 6 -ratio {1 4 4} -fingers 2 -rows 3 -dummies 1 -cascode 0
