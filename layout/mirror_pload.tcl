mirror::draw -device pfet -w 15 -l 6 -ratio {1 1} -fingers 8 -rows 4 -dummies 1 -cascode 1
