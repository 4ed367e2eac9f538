# Resistor pair, 8 segments a side in series
resistor_pair::build resistor_pair_8 resistor 0p69 segments 8
