# Gate driver chain, four stages

# The circuit plan gives 0.5/2.5, 1.6/4.5, 6/17 and 14/48 um (Wn/Wp). The
# second stage's nfet is drawn as three 0.5 um fingers, 1.5 um, the nearest
# width made of whole fingers. Tiled at the plan's widths, the chain bench
# (signoff sim, extracted) read a rise of 125.2 ps into cload and 30 fF of
# wiring at ss, 85 C, 1.14 V, and 122.0 ps at sf, -40 C, 1.14 V, short of the
# 120 ps that keeps 30 ps of margin. The third stage is therefore drawn at
# 8/24 um (nfet +33 %, pfet +41 %) and the fourth at 16/64 um (nfet +14 %,
# pfet +33 %).
chain::build chain_4 stages {{0.5 2.5} {1.5 4.5} {8 24} {16 64}}
