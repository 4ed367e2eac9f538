# Resistor pair, 2 segments a side in series
resistor_pair::build resistor_pair_2 resistor 0p69 segments 2
