mirror::draw -device pfet -w 25 -l 5 -ratio {1 1} -fingers 4 -rows 2 -dummies 1 -cascode 1
