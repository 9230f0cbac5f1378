mimarray::draw -w 12.35 -l 12.35 -capacitors {CN 64 CRN 64} -rows 8 -bottom B -dummies 1
