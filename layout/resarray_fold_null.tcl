resarray::draw -w 2.85 -l 33.8 -resistors {{A B}} -series 7 -parallel 1 -dummies 1
