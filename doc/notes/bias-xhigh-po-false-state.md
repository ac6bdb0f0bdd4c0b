# Short xhigh_po resistors can converge to a false state

The first cut of the beta multiplier used a 3.8 kOhm `res_xhigh_po` drawn w=1 l=1.8. In the
tt testbench transient the solver left the real solution while the supply ramped through
about 1.2 V and settled in a state with the resistor's internal node near -10 V, pcore at
-1.6 V and nb at 1.43 V, so every unit mirror read close to 0.5 mA. The state was stable for
the rest of the run, including a power-down and restart.

The kit model multiplies the body resistance by 1 - bp2 + bp2·sqrt(1 + (bq2·|V|·Efac)²) with
bp2 = -0.1228, and Efac grows as the resistor gets shorter. For w=1 l=1.8 that factor crosses
zero at about 16 V across the body, which gives the solver a negative resistance to settle on.

We now draw the resistor w=4 l=7.5 (same value), which moves the zero past 50 V, and the
short ladder segment between vb0 and vend is w=4 as well. Keep any xhigh_po that sees a
Newton step of a few volts long and wide, and check a failing deck for internal resistor
nodes far outside the rails.
