mimarray::draw -w 12.35 -l 12.35 -capacitors {T 39} -rows 3 -bottom B -dummies 1
