# Inverter chain, three stages at a fan-out of four
chain::build chain_3 stages {{0.5 1.5} {2 6} {8 24}}
