mirror::draw -device pfet -w 0.84 -l 6 -ratio {1} -fingers 2 -rows 1 -dummies 1 -cascode 0
