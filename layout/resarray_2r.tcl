resarray::draw -w 2.85 -l 33.8 -resistors {{A M} {B M}} -series 1 -parallel 4 -dummies 1
