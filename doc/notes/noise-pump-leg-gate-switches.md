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

## Fix (not made at first)

A pass switch ten times wider (W = 4.2 um for every pass and clamp device of the legs' gates)
takes the pump's share at ss_cold from 2.71 to 0.76 ps, and the bias's share through the pump
from 0.05 to 0.28 ps, since the wider switch no longer filters ipump's own noise. This was
one run of the pump's noise deck of `model/noise.py` on a copy of the ss_cold netlist and lock
point from the bench's run on commit d50ddd2, whose figures are those below, with the rest of
that run's budget kept. The block was left unchanged then.

## Fix made

Attempt 1 in the block (`spice/cp.spice`), each step run with the pump's noise deck of bench
`model`'s ss_cold run on commit 8020790 (lock vtune 0.755 V, icode 2, steering share 4.11 %),
the rest of that run's budget kept; jitter from the pump's own devices at ss_cold:

| pump | pump's devices (ps) | bias through the pump (ps) | largest device |
|---|---|---|---|
| as it was (0.42 um standard pass devices) | 2.67 | 0.04 | `xgn1`, 0.13 nA/rtHz at 1 MHz |
| pass devices W = 4.2 um, standard nfet, sink legs only | 0.91 | 0.31 | `xnrep` 0.61 ps, `xgn1` 0.38 ps |
| pass devices W = 4.2 um, lvt, sink and source legs | 0.78 | 0.30 | `xnrep` 0.62 ps |
| and the replica at one fifth instead of one tenth | 0.61 | 0.30 | `xnrep` 0.44 ps |

The last row is in the block: every pass device of the legs' gates is an lvt nfet of W = 4.2 um
(nf = 2), whose gate drive at ss, -40 C is about twice its threshold, and the clamps are
unchanged. The replica's sink (`xnrep`) carries the flicker that moves every source leg, in the
ratio of the legs' current to the replica's, so the replica went from two units to four
(`xprep`, `xnrep`, their switches and `xcrep` doubled); it costs 40 uA more. The largest part
left is `xnrep`'s flicker.

Bench `model` at ss_cold on the working tree with this pump and the QVCO's nb filter
(`doc/notes/noise-bias-nb.md`), `signoff sim signoff/wolquad.toml model --corner ss_cold`,
estimate from simulated sensitivities and device noise, the array extracted: pump legs and
switches 0.572 ps, bias through the pump 0.270 ps, random jitter 0.765 ps (was 3.126 ps in CI
on 8020790). `benches/cp_tt.sp` through `benches/cp_corner.py` before and after (pump mismatch
with the detector over 0.4 to 1.3 V, icode 2): 0.59 to 0.32 % at tt, 0.94 to 0.37 % at ss_hot,
0.15 to 0.13 % at ss_cold; PFD and pump power 0.88 to 0.95 mW at tt. At ff_cold the deck stops
on a pump current that is not positive before and after the change (a false start of that
deck, not judged here).

## Runs

`signoff sim signoff/wolquad.toml model --corner C` on commit 6ceb49a (schematic blocks, loop
model fed by them):

| ps rms | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pump legs and switches | 0.68 | 1.01 | 2.71 | 0.42 |
| all sources | 1.47 | 1.29 | 3.24 | 1.69 |
