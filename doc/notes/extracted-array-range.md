# Extracted array: the bands ran low

With the drawn array extracted, bench `vco` at ss_hot gave 2.112 to 2.514 GHz over both
temperatures, against 2.156 to 2.607 GHz on the schematic, so `range_high` missed 2.56 GHz by
52 MHz (`signoff sim signoff/wolquad.toml vco --corner ss_hot`, extracted array, fixed MIM of
16.57 um). At ff_cold the lowest band fell from 2.408 to 2.358 GHz.

The array's wiring adds about 89 fF to each tank net: 22.5 fF to vss, about 41 fF of fringe
from the tank bus onto the band plates (2.7 fF a unit, in parallel with each unit MIM), 10 fF onto
the trim plates, 9.5 fF onto the coupling MIMs and 5.6 fF across the cascodes. The plate nodes
carry 9 to 11 fF a unit, which stays in series with each unit MIM when its switch is open. Bench
`array` reads the differential bank capacitance at tt as 477 fF at code 0 and 170 fF at code 15
on the extracted array, against 429 and 95 fF on the schematic. The top bands lose the most,
because the open switches' plate load is a larger share of their tank.

The fixed tank MIM in `qvco_core` went from 16.57 to 15.7 um a side, which takes 63 fF off each
tank at ss with cap high and 50 fF at ff with cap low. That size puts the top of the range at
ss_hot and the bottom at ff_cold about as far inside their rows as they were on the schematic:

| bench vco on commit 2d30713, extracted array, worse of −40 and 125 °C | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest frequency (GHz) | 2.280 | 2.161 | 2.412 |
| highest frequency (GHz) | 2.692 | 2.593 | 2.779 |
| smallest band overlap (%) | 47.0 | 34.1 | 85.2 |

The bank's span shrank from 334 to 307 fF at tt, so the range between the two corners' rows is
narrower than it was (33 MHz of margin at the top at ss_hot and 28 MHz at the bottom at ff_cold,
against 47 and 32 MHz on the schematic).
