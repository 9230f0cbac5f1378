holdswitch::draw -w 2 -l 0.5 -fingers 2
