# Pump: the leg-gate switches set the random jitter at slow-cold

Bench `model` puts 3.24 ps rms of random jitter at ss_cold (10 kHz to 39 MHz), against 1.5 ps
in the specification, and 2.71 ps of it comes from the pump's own noise (runs below). The same
source gives 0.68 ps at tt, 1.01 ps at ss_hot and 0.42 ps at ff_cold. These are estimates from
simulated device noise and sensitivities, on the schematic.

## Cause

Each leg's gate is fed through a minimum pass nfet (`xgnbase`, `xgn0` to `xgn2` for the sink
legs, W = 0.42 um). The gate draws no current, so the switch's channel noise appears in full
on the gate below the corner of its on-resistance with the gate's capacitance, and the leg
turns it into current with its full gm. The switch's gate is at vdd and its source at ipump, a
diode voltage above vss, so at ss, -40 C and 1.71 V its own gate drive is close to its
threshold and it is barely on. With both
legs steering into vcp and vcp held at the lock vtune, `.noise` gives 126 pA/rtHz at vcp from
`xgn1` alone at ss_cold, against 29 pA/rtHz at tt. The pump steers into vcp only while the
detector's reset pulse lasts, 4.1 % of the reference cycle at ss_cold (526 ps), so thermal
noise counts by that share, and the reference-side loop passes it with a gain of 2 pi N / Icp.

The replica's sink device `xnrep` adds flicker noise ten times over, since the replica runs at
one tenth of the legs' current, but flicker counts by the square of the share and stays below
the switches' thermal noise.

## Fix (not made)

A pass switch ten times wider (W = 4.2 um for every pass and clamp device of the legs' gates)
takes the pump's share at ss_cold from 2.71 to 0.76 ps, and the bias's share through the pump
from 0.05 to 0.28 ps, since the wider switch no longer filters ipump's own noise. This was
one run of the pump's noise deck of `model/noise.py` on a copy of the ss_cold netlist and lock
point from the bench's run on commit d50ddd2, whose figures are those below, with the rest of
that run's budget kept. A decoupling MIM on each
leg gate, or a shorter reset pulse, would cut it further. The block is unchanged: the schematic
as it stands misses the row at ss_cold (`doc/notes/noise-bias-nb.md` has the second source).

## Runs

`signoff sim signoff/wolquad.toml model --corner C` on commit 6ceb49a (schematic blocks, loop
model fed by them):

| ps rms | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pump legs and switches | 0.68 | 1.01 | 2.71 | 0.42 |
| all sources | 1.47 | 1.29 | 3.24 | 1.69 |
