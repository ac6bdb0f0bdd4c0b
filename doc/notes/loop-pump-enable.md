# The pump pulls vtune down for about 70 ns after cp_en

The logic enables the pump (cp_en) and releases the detector (pfd_rst) together, on the
falling reference edge after the dividers' release. Until the tt run with the logic in
`d_cosim`, every transistor run of the loop held cp_en high from a source, so the pump had
been enabled since the operating point. The behavioural pump of bench `model` and bench
`logic` turns on at once.

## What was seen

Wiring run of bench `loop`'s deck at tt, 0.4 µs, band 9, vtune preset to 0.6091 V, the logic's
clock 0.70 ns after the reference, detector before the lengthened replica (scratch run with
signoff's start-up file, `ngbehavior=hsa`):

| figure | value |
|---|---|
| release (div_rst falls) | 224.8 ns |
| cp_en and pfd_rst | 231.2 ns |
| first ten edge errors (ps) | 794, 802, 825, 863, 915, 975, 1039, 1102, 1159, 1208, 1243 |
| vtune at each edge pair | falls by 34 to 82 mV within 2 ns, then rises a few mV |
| lowest vtune | 0.331 V at 305 ns, then back to 0.63 V at 380 ns |

The divider edge was late, so each pulse pair should have moved charge up. Each one moved it
down instead, and more for a longer up pulse, until about 70 ns after cp_en. The ten cycles
grew the error by 57 % of the step, where the row `lock_correction` asks that they remove at
least 10 %.

## Cause (from the netlist)

With cp_en low the pump clamps the gates of its source legs to vdd. On enable they are pulled
to vbpf through 0.42 µm pass devices and the 20 kΩ isolation resistor from vbp, against
about 2 pF of gate (the base leg and the 160 µm leg of icode 2, L = 1 µm), so the source current
comes some tens of nanoseconds after the sink current. Meanwhile an up pulse connects the
source legs' drain to vcp and takes charge from it. The pump's nodes were not saved in the
wiring run, so this reading still needs a run that writes sp, gpbase and vbpf.

## What would mend it

Either the pump is enabled well ahead of the detector (cp_en raised at the end of the start
sequence or the races, with pfd_rst holding the detector until the close), or the pump's
source gates are brought to their bias faster on enable. Both are outside the loop bench, and
neither is made here. The same start happens at every close, so relock from standby meets it
too, and the logic's model runs do not show it.

## The pump alone

`benches/cp_enable_tt.sp` drives the detector and pump at tt with fdiv 500 ps late, holds vcp at
0.61 V (the lock vtune in band 9) and raises en at 20 ns, as the logic's close does. It was run
from its folder with ngspice and a `.spiceinit` holding `set ngbehavior=hsa`, as signoff runs
its decks. The charge into vcp over each reference cycle after en rose was 179, 276, 379, 443,
464, 456, 419, 371, 324 and 284 fC, and 250 fC over the eleventh, where the static currents give
about 150 fC. The source legs' gate, gpbase, was at 1.66 V 5 ns after en, 1.26 V after 20 ns,
0.74 V after 70 ns and 0.63 V after 130 ns. So the pump's output is still settling 130 ns after
its enable, which confirms an enable transient in the pump alone. With vcp held the extra charge
goes up, while in the loop run vtune was pulled down, so the mechanism in the loop is not
settled by this run.

The bench has since changed to the logic's sequence, with en raised 16 cycles before the
detector's release and fdiv placed against `ref_late`. Its results, the cause found with it and
the attempts to mend the pump are in the note "The pump is not settled 16 cycles after its
enable". The figures above come from the earlier form of the bench, which raised en and
released the detector together with fdiv 500 ps after `ref`, and counted charge out of vcp as
positive.
