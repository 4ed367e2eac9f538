# Inverter chain, two stages at a fan-out of four
chain::build chain_2 stages {{1 3} {4 12}}
