mirror::draw -device pfet -w 10 -l 1 -ratio {1} -fingers 2 -rows 1 -dummies 1 -cascode 0 -gate 1
