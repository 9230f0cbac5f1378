resarray::draw -w 2.85 -l 31.5 -resistors {{A B}} -series 6 -parallel 1 -dummies 1
