# Pump: up and down currents differ at the bottom of the range, slow-cold

At ss, 1.71 V, -40 C and vcp = 0.4 V the pump driven by the detector showed up and down
currents 10 % apart at icode 3 (up 381 uA, dn 422 uA). At the default icode 2 the same bench
gave 9.0 % (up 236 uA, dn 258 uA), against 5 % allowed over 0.4 to 1.3 V at both slow corners.
The static currents at that point were within 3 %.

## Cause

The bench takes the currents from the charge per cycle with fdiv 500 ps late and 500 ps early,
so every cycle holds a one-sided pulse. While only up is on, the sink legs still run into
vdum, and the dummy buffer can source only its tail current, so vdum fell by about
300 uA x 0.5 ns / 2 pF = 70 mV. When dn then switched sn from vdum to vcp, sn had to charge
back up from vcp, which reads as extra down charge. The same happens to sp on the other side,
but at vcp = 0.4 V the sink legs sit near triode and the two sides do not cancel.

The idle offset of vdum (the first note's suspect) is only 17 mV at icode 2 and is not what
sets the figure. Making the replica amplifier work over the whole range (below) left the
mismatch at 7.2 % with the offset down to 7 mV.

## Fix

xcdum is now about 10 pF (70 um square MIM) instead of 2 pF, so a 500 ps one-sided pulse
moves vdum by about 15 mV. In lock the one-sided part of a cycle is tens of ps and moves vdum
by a few mV.

The testbench now runs the pump at icode 2 from the bias block, over vcp = 0.4, 0.6, 0.85,
1.1 and 1.3 V, and runs at any corner through `benches/cp_corner.py`. Its decks carry
`.option rshunt=1e12` (see the note on the testbench's false operating point).

## Attempts

| change | run (ss_cold, icode 2, second cycle) | worst mismatch over 0.4 to 1.3 V |
|---|---|---|
| none (2 pF on vdum) | `cp_tt.sp`, vcp 0.4 V only | 9.0 % (vdum 17 mV low) |
| replica amplifier compares vdum with vcp, lvt NMOS and PMOS pairs, no replica | operating point at 0.4 V | trim railed; see below |
| replica amplifier with a folded lvt PMOS pair, so it trims down to 0.4 V | `cp_tt.sp` vcp sweep | 7.2 % at 0.4 V (vdum 7 mV low) |
| 10 pF on vdum, replica amplifier as before | `cp_tt.sp` vcp sweep | 3.0 % |

The testbench later moved to the third cycle (see the note on the swallowed fdiv edge). With
it, the first-cut pump gives 7.5 % at ss_cold and 0.4 V and the committed one 2.4 %.

Comparing vdum with vcp was the fix we first meant to make, and it fails for two reasons. A pump
held in one state (the static half of the testbench, or a long one-sided pulse in acquisition)
leaves the trim loop open, so the amplifier drives vbp to a rail and the operating point
search lands in a state with vdum below ground. In standby the legs are off, so the loop is
open there too and vbp would start from a rail on every wake. The replica keeps its own
loop closed in every state, so we kept it.

## Result

`python3 benches/cp_corner.py benches/cp_tt.sp CORNER` with the committed pump (schematic,
icode 2, the bias block's own ipump and nb, detector-driven, vcp held at 0.4, 0.6, 0.85, 1.1
and 1.3 V, third cycle):

| corner | worst mismatch (%) | at vcp (V) | static mismatch (%) | charge gain at +-20 ps (uA) | PFD and pump power at 0.85 V (mW) | run time (s) |
|---|---|---|---|---|---|---|
| tt | 1.1 | 0.4 | -0.7 to 0.5 | 320 | 0.91 | 318 |
| ss_hot | 1.2 | 0.85 | -1.3 to -0.2 | 253 | 0.72 | 309 |
| ss_cold | 2.4 | 0.4 | -2.8 to -0.9 | 293 | 0.73 | 302 |
| ff_cold | 41.7 | 0.4 | -0.1 to 1.4 | 361 | 1.18 | 283 |

Both slow corners hold 5 %. At ff_cold the down side reads far too high with fdiv leading,
which the first-cut pump shows as well (see the note on ff_cold).
