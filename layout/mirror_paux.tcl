mirror::draw -device pfet -w 2.5 -l 2 -ratio {1 1} -fingers 4 -rows 1 -dummies 1 -cascode 0
