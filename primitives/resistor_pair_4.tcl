# Resistor pair, 4 segments a side in series
resistor_pair::build resistor_pair_4 resistor 0p69 segments 4
