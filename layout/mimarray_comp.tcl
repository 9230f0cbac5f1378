mimarray::draw -w 12.35 -l 12.35 -capacitors {T 60} -rows 6 -bottom B -dummies 1
