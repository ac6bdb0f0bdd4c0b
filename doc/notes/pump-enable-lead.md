# The pump is not settled 16 cycles after its enable

Fixed by a lead of 64 cycles (last sections).

The logic raises cp_en 16 reference cycles (204.8 ns) before pfd_rst falls, with up and dn held
low by pfd_rst meanwhile, at every close. The pump must then give its static charge from the
detector's first cycle: each of the first ten cycles within 10 % of the charge of a settled
cycle, at every corner. It does not, at any corner run so far.

## Bench

`benches/cp_enable.py [CORNER ...] [--lead N]` runs `benches/cp_enable_tt.sp` through
`benches/cp_corner.py` at each corner. The detector and pump are on transistors with the bias
block, icode 2. The reference and fdiv come through 50 Ω with 30 ps edges. cp_en and pfd_rst
come through 50 Ω with 100 ps edges, en on a falling reference edge and pfd_rst falling N
cycles later on another. vcp is held at the corner's lock vtune. fdiv is placed 500 ps after
`ref_late`, the reference that the up flop sees after the detector's replica, so every corner
sees the same error at the detector (the replica's delay per corner is from bench `model`;
the deck measures the edge and the script fails a run that is more than 50 ps off). The charge
into vcp is integrated over each reference cycle from the falling reference edge, for cycles
1 to 10 after release, and cycle 20 is the static figure. A static figure outside 100 to
200 fC (300 µA for 500 ps is 150 fC) fails the run, since it means that the pump has not
settled or has started from a false state.

## Result with the pump as it is

`python3 benches/cp_enable.py CORNER` (schematic, lead 16, charge into vcp in fC, up positive):

| corner | vcp (V) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | cycle 20 | worst (%) | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.64 | 59.1 | 67.9 | 75.8 | 82.9 | 89.2 | 94.8 | 99.8 | 104.3 | 108.2 | 111.8 | 130.1 | 54.6 (cycle 1) | 480 |
| ss_hot | 0.51 | −73.0 | −46.4 | −25.1 | −7.7 | 6.4 | 18.2 | 27.9 | 36.2 | 43.2 | 49.3 | 81.9, not settled | not judged | 444 |
| ss_cold | 0.63 | −67.6 | −55.8 | −45.5 | −36.2 | −27.8 | −20.1 | −12.9 | −6.2 | −0.0 | 5.8 | 48.6, not settled | not judged | 382 |
| ff_cold | 0.60 | 126.5 | 132.8 | 138.5 | 143.4 | 147.5 | 151.0 | 153.9 | 156.2 | 158.2 | 159.9 | 166.4 | 24.0 (cycle 1) | 439 |

Every corner misses. At ss_hot and ss_cold even the twentieth cycle is far from the static
charge (the script refuses those runs and prints their charges), and the first cycles move
charge the wrong way. At tt the twentieth cycle is still rising too, so the 54.6 % there is
taken against a static figure that is itself about 10 % low.

## Cause

As en rises the sink legs reach their bias within a few ns, because their gates are passed
from ipump, which sits on the bias block's 1.8 pF. The source legs' gates must fall from vdd
to about 0.61 V through 0.42 µm pass devices and the 20 kΩ isolation resistor, and only the
40 µA sink of the source bias pulls them down, so they take about 100 ns. Both legs run into
vdum while up and dn are low, so for those 100 ns the sink legs pull vdum down alone. At tt it
fell from vcp to 0.04 V within 60 ns. The dummy buffer can return it only with its tail
current (about 20 µA into 10 pF), so it was still at 0.31 V at release (0.13 V at ss_hot). At
each switching event sp and sn then share their charge between vcp and the displaced vdum,
which takes charge out of vcp, until vdum has come back. The legs' gates themselves are close
to their bias at release at tt (0.611 V against 0.610 V at the end), but 24 mV off at ss_hot.

| corner | vdum at release (V) | vdum 10 cycles later (V) | vdum at the end (V) | vcp (V) |
|---|---|---|---|---|
| tt | 0.31 | 0.50 | 0.58 | 0.64 |
| ss_hot | 0.13 | 0.29 | 0.38 | 0.51 |
| ss_cold | 0.16 | 0.28 | 0.38 | 0.63 |
| ff_cold | 0.42 | 0.54 | 0.57 | 0.60 |

## Lead that the pump needs

Both slow corners, where vdum starts lowest, meet the requirement with a lead of 64 cycles
(819.2 ns). `python3 benches/cp_enable.py CORNER --lead 64` (schematic, charge into vcp in fC):

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | cycle 20 | worst (%) | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 112.7 | 111.3 | 110.2 | 109.4 | 108.8 | 108.3 | 107.8 | 107.5 | 107.2 | 106.9 | 105.2 | 7.1 | 921 |
| ss_cold | 107.0 | 106.7 | 106.5 | 106.3 | 106.2 | 106.1 | 106.0 | 105.9 | 105.9 | 105.8 | 105.8 | 1.2 | 740 |

fdiv reached the detector 503.1 and 502.5 ps after ref_late. tt and ff_cold were not run at 64
cycles, and leads between 16 and 64 were not run, so 64 cycles is a lead that works at the slow
corners, not the least one. ss_hot keeps under 3 % of margin at 64.

## Attempts

Each attempt was run once at tt with a scratch deck of the bench that stops three cycles after
release (schematic, about 4.5 minutes a run). vdum is given at release, where vcp is 0.64 V.

| change to `spice/cp.spice` | lowest vdum (V) | vdum at release (V) | cycles 1 to 3 (fC) |
|---|---|---|---|
| none | 0.04 | 0.31 | 58.9, 67.7, 75.5 |
| a 16-unit copy of the source bias (diode and sink) drives vbpf through a switch for about 50 ns after en, timed by an RC of 200 kΩ and 0.4 pF | 0.17 | 0.48 | 110.3, 113.2, 115.9 |
| as above, and the dummy buffer's tails at 9 units for those 50 ns | 0.35 | 0.55 | 124.6, 125.7, 126.8 |
| as above with 18 sink units in the boost, and a capacitor from an inverter of each leg's enable onto each source gate, about the gate's own capacitance | rose to 0.84, then 0.52 | 0.56 | 118.0, 119.1, 120.5 |

The boost brought the source gates to within about 30 mV of their bias in 40 ns, but its own
level sat about 30 mV above the one that the replica loop trims, so after the boost the
source legs ran a few per cent short for another 100 ns and vdum sagged again. The kick
capacitors overshot (the gates fell to 0.50 V), which sent vdum up instead. None of the
attempts brought the first cycles within 10 %, so none is committed, and the pump is as
before.

What the pump needs is vdum held at vcp while the legs come up, not only faster gates. The
dummy buffer's output is limited to its tail current in both directions, so a buffer with a
class-AB output (or legs that come up together from one enable edge) is the next step.

## Fix: a lead of 64 cycles

The logic now raises `cp_en` 64 reference cycles (819.2 ns) before the detector starts. tt and
ff_cold were run at 64 cycles too (`python3 benches/cp_enable.py CORNER --lead 64`, schematic,
charge into vcp in fC), and with the slow corners above every corner keeps each of the first
ten cycles within 10 % of its static charge:

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | cycle 20 | worst (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 147.5 | 145.9 | 144.8 | 144.1 | 143.5 | 143.1 | 142.8 | 142.5 | 142.2 | 142.0 | 140.8 | 4.8 |
| ss_hot | 112.7 | 111.3 | 110.2 | 109.4 | 108.8 | 108.3 | 107.8 | 107.5 | 107.2 | 106.9 | 105.2 | 7.1 |
| ss_cold | 107.0 | 106.7 | 106.5 | 106.3 | 106.2 | 106.1 | 106.0 | 105.9 | 105.9 | 105.8 | 105.8 | 1.2 |
| ff_cold | 180.0 | 178.0 | 176.8 | 175.9 | 175.2 | 174.6 | 174.1 | 173.7 | 173.4 | 173.1 | 171.9 | 4.7 |

fdiv reached the detector 518.5 ps (tt) and 516.4 ps (ff_cold) after ref_late. What is left is
a few per cent of excess charge that decays over some tens of nanoseconds, as vdum finishes its
climb back to vcp.

The lead comes where the sequence already waits, so only the wake pays for it:

| close | where the 64 cycles come from | cost |
|---|---|---|
| cold start and rerun, trim searched | the trim's last three bits and its dither | none |
| both codes forced | the start sequence, from the write that forces them | none once the codes are written in its first cycle |
| wake from standby | the cores' restart, now 64 cycles instead of 16 | 48 cycles (614 ns) of relock |
| trim forced with the band searched, or the search ending on code 31 | a wait in the close state | up to 63 cycles |

The behavioural pump (`model/wq_pump.va`) carries the transient that is left. Its current is
`enable_excess` high from `enable_at` after `en` rises, and the excess decays with
`enable_tau` from there. Every close of the logic's model uses the ss_hot figures, the worst
of the four corners: 7.7 % at the detector's start, decaying with 78 ns (fitted to the excess of
cycles 1 to 10 above, 7.1 % to 1.6 %). A pump enabled from the operating point has no excess,
so the phase-domain runs that hold `cp_en` high are unchanged. The excess scales up and down
alike, which the bench cannot tell apart, since it reads only the net charge.

## In the loop

The settling runs of bench `loop` (`signoff sim signoff/wolquad.toml loop --corner C` on commit
8761c5f, schematic bias, detector, pump and filter, the logic in `d_cosim` with its codes
forced) close 0.93 µs after reset, with the pump enabled 64 cycles before. The first three
cycles after the close now take the error down at every corner, where with the 16-cycle lead
they had moved an 813 ps error by 3.6 ps at ss_hot:

| corner | step (ps) | error after three cycles (ps) | moved (ps) | spread, last ten cycles (ps) |
|---|---|---|---|---|
| tt | 815.7 | 675.4 | 140.3 | 0.60 |
| ss_hot | 812.9 | 723.3 | 89.6 | 3.16 |
| ss_cold | 815.0 | 691.2 | 123.8 | 1.71 |
| ff_cold | 818.4 | 686.2 | 132.2 | 2.73 |

## With the lvt pass devices and the larger replica

After the pump's leg-gate pass devices became lvt nfets of W = 4.2 um and the replica went from
two units to four (`doc/notes/noise-pump-leg-gate-switches.md`),
`python3 benches/cp_enable.py ss_cold --lead 64` (schematic, charge into vcp in fC):

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | cycle 20 | worst (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 121.6 | 120.6 | 119.8 | 119.2 | 118.7 | 118.4 | 118.1 | 117.9 | 117.7 | 117.6 | 116.8 | 4.1 |

At lead 16 the same pump gives 34.5 % at ss_cold and 10.7 % at ff_cold (it gave a run that had
not settled and 24.0 % before). At ss_hot the lead-64 run stops at 482 ns, before the release,
on 'timestep too small' at `xcp.prf` (the preset path's clamped node), and the pump of commit
29d8e79, before the change, stops at the same time and node in the same deck, so the stop is
older than the change; it is not found yet which change since the 7.1 % run above brought it.
It stays open as `pump-enable-ss-hot`.

## The stop at ss_hot was the time-step ceiling

The stop at 482 ns falls on the reference's falling edge of cycle 37, with the detector still
held in reset, and no node moves faster than a few mV in the 2 ns before it. It goes away when
the deck's ceiling on the time step goes from 10 ps to 5 ps, with the same circuit, so it was
ngspice's trap integration losing its step there, not the pump. Putting vcp's source behind
1 Ohm did not help. The deck now runs with a 5 ps ceiling at every corner, which takes about
7 to 8 minutes a corner.

`python3 benches/cp_enable.py CORNER --lead 64` (schematic, charge into vcp in fC, lvt pass
devices and four-unit replica):

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | cycle 20 | worst (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 148.4 | 147.2 | 146.4 | 145.8 | 145.4 | 145.1 | 144.8 | 144.5 | 144.3 | 144.2 | 143.2 | 3.6 |
| ss_hot | 121.8 | 120.6 | 119.6 | 118.8 | 118.2 | 117.8 | 117.4 | 117.0 | 116.7 | 116.4 | 114.7 | 6.2 |
| ss_cold | 121.9 | 120.9 | 120.1 | 119.5 | 119.0 | 118.7 | 118.4 | 118.2 | 118.0 | 117.9 | 117.1 | 4.1 |
| ff_cold | 178.4 | 176.8 | 175.8 | 175.0 | 174.4 | 174.0 | 173.6 | 173.2 | 172.9 | 172.7 | 171.7 | 3.9 |

Every corner is inside 10 %. The model and the logic's bench still carry the enable transient
of the pump before the lvt pass devices at ss_hot (7.7 % decaying with 78 ns). The new ss_hot
run gives 6.2 % decaying with about 80 ns, so the carried transient is slightly larger than the
pump's and was left as it is.
