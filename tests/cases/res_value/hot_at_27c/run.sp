Resistor arrays, half-to-half error of 2R and the resistance of each array
.temp 27
.end
