mirror::draw -device pfet -w 3.9 -l 11.16 -ratio {1} -fingers 2 -rows 1 -dummies 1 -cascode 0
