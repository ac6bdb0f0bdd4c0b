# vend followed the supply

vend, the preset of the logic's fifth race, was a tap of the bias block's resistor ladder on
vdd, so it moved with the supply: 0.45 V at 1.8 V but 0.4275 V at 1.71 V. The race asks whether
a band can still reach 2.5 GHz at vend, and a band kept at 0.4275 V can lock below the pump's
0.4 V floor once the race's threshold reads a few MHz high (the design review of the calibrated
loop, finding R4-2).

## Fix

vend now comes from a small reference beside the beta multiplier. A unit of the beta
multiplier's current (mirrored from pcore) runs into a resistor in series with a substrate PNP
(`pnp_05v5_W3p40L3p40`), and a divider takes 0.41 of the top node to vend.

| part | value | reason |
|---|---|---|
| xmve_src | pfet W=8 L=0.5 | one unit, same as the other pb-side mirrors |
| xrve_x | xhigh_po w=1 l=12.5, about 26 kOhm | the PNP's Vbe falls by about 1.5 mV/K and the unit current rises with the beta multiplier's own voltage (ns, 56 mV at −40 °C, 95 mV at 125 °C); this length makes the two cancel, so the top node sits near 1.1 V |
| xrve_a, xrve_b | xhigh_po w=1, l=67 and 47 | 0.41 of the top node, about 240 kOhm, so the divider takes about a quarter of the unit |
| xcend | 10 pF | unchanged, still the preset amplifier's reference |

The divider's ratio holds over process because both resistors are of one type, and the beta
multiplier's current is set by a resistor of the same type too, so only Vbe and the ratio of
the PNP's current set vend. The remaining supply dependence (about 55 mV/V) is the beta
multiplier's own. vend still reaches the pump only at the gate of the preset amplifier, so it
carries no current. The ladder keeps vcas, vb2, vb1, vb0 and vmid. Its three segments below
vmid are now one resistor of the same value (w=1 l=19.978), which moved vmid by under 0.1 mV
at tt.

## Runs

A sweep of the operating point with xrve_x from l=10 to 22 at tt set the length: l=10 gave
−0.15 mV/K at the top node and l=14 gave +0.15 mV/K. l=12.5 with the divider at 67 and 47
gave vend from 0.442 to 0.472 V over tt, ss and ff, 1.71 and 1.89 V, and −40, 27 and 125 °C
in the operating point.

`benches/bias_tt.sp` (schematic), standalone at tt and through `benches/cp_corner.py` at the
other corners, each run about 15 s, with the start-up file `benches/.spiceinit`:

| process | supply (V) | temperature (°C) | vend (V) | vmid (V) |
|---|---|---|---|---|
| tt | 1.80 | 27 | 0.4543 | 0.8499 |
| ss | 1.71 | 125 | 0.4419 | 0.8079 |
| ss | 1.71 | −40 | 0.4486 | 0.8074 |
| ff | 1.89 | −40 | 0.4634 | 0.8924 |
| ss | 1.89 | 125 | 0.4531 | 0.8931 |
| ss | 1.89 | −40 | 0.4575 | 0.8927 |
| ff | 1.71 | −40 | 0.4532 | 0.8072 |
| ff | 1.71 | 125 | 0.4584 | 0.8076 |
| ff | 1.89 | 125 | 0.4722 | 0.8928 |

The block draws 407 µW at tt (375 µW before, so the new branch takes about 32 µW). vend is
within 1 % of its final value 3.5 µs after the supply ramp starts and 2.7 µs after en rises at
tt (3.3 µs at ss), against 2.0 µs for ipump. The race at vend comes after the four band races,
so it has settled by then.

The preset still settles. `benches/cp_preset_tt.sp` through `benches/cp_corner.py`
(schematic, about 5 to 6 minutes a run) gives the time for vcp and C1 to come within 10 mV of
the target after vpre rises (vcp first, then C1), and vcp's distance from vend at 199 ns:

| corner | 0.4 V to vmid (ns) | 1.3 V to vmid (ns) | 1.3 V to vend (ns) | \|vcp − vend\| at 199 ns (mV) |
|---|---|---|---|---|
| ss_hot | 37.4, 50.5 | 42.3, 55.1 | 60.3, 68.7 | 4.8 |
| ss_cold | 40.4, 54.5 | 41.8, 56.4 | 47.7, 52.4 | 0.3 |
