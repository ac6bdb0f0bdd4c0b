# Centring the release replica

The detector's reference flop is clocked by `ref_late`, the reference through a replica of the
dividers' release path. After the divide-by-2's comparator got its lvt mirrors, the replica no
longer sat at the middle of the latency's range over release phases, and bench `model` read release
errors of +182, +208, +230 and +145 ps at tt, ss_hot, ss_cold and ff_cold at its one release
phase. All figures below are from the schematic with wire estimates.

## How bench div reads the release error

Bench `div` now drives the detector and the pump (icode 2, vcp held at 0.85 V) from the
dividers' output. `ref` comes through 50 Ω with 50 ps edges at fin/32, and its 50 % point falls on
`rst`'s, as when the logic releases `div_rst` on a reference edge. The detector's `rst` falls half
a reference period later, as `pfd_rst` does. For each release phase the bench prints the latency,
the replica's delay on the edge that the detector compares, and the release error, which is the
latency less the replica delay.

The latency falls one for one with the release phase and steps up by one oscillator period
(400 ps) at the phase where the latch first misses its edge. Its range over all phases is
therefore exactly one period wide, with the ends on either side of the step. The eight phases of
the bench are 50 ps apart, so the middle of their range can sit up to 25 ps from the true middle
(at ff_cold it read +86 ps against +62 ps). The bench therefore adds a ninth phase one period on
and bisects the step five times, which places it to 1.6 ps. `release_error_min_ps` is the error
just before the step, `release_error_max_ps` just after it, and `release_error_mid_ps` their mean.

## Cause

The replica copies the four TSPC stages, the divide-by-16's output buffer and the divide-by-2's
two output inverters, which are plain CMOS stages. The part it had no copy of is the
divide-by-2's slave latch and comparator. We split the path at release phase 0 in scratch runs
of the bench's netlists in signoff's kit mode (ps):

| stage | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| slave clock to latch output (sp − sn) | 59 | 68 | 67 | 51 |
| latch output to comparator output (o1) | 112 | 118 | 130 | 102 |
| o1 to divide-by-2 output (d2) | 101 | 128 | 132 | 80 |
| d2 to q4 (four TSPC stages) | 453 | 586 | 610 | 360 |
| q4 to fdiv (output buffer) | 117 | 155 | 157 | 93 |
| replica, ref to rq0 (two inverters) | 82 | 102 | 102 | 68 |
| replica, rq0 to rq4 | 459 | 594 | 609 | 365 |
| replica, rq4 to ref_late | 97 | 131 | 130 | 75 |

The four TSPC copies track within 10 ps, and the buffer's copy is 18 to 27 ps short. What is
left, mostly the latch and the comparator, grows more at ss_cold than anywhere else. The
divide-by-2 draws 1.55 mW there against 2.45 to 2.56 mW at the other corners (bench div), so
its latch and comparator run on less current. The step in the latency also comes earlier in the
oscillator period there (60 ps into it, against 110 ps at tt, 121 ps at ss_hot and 99 ps at
ff_cold), which lengthens the mean latency by another 50 ps. Bench div on the old detector:

| corner | latency range over phases (ps) | replica (ps) | release error range (ps) | middle (ps) |
|---|---|---|---|---|
| tt | 517 to 915 | 637 | −120 to +278 | +79 |
| ss_hot | 718 to 1117 | 825 | −107 to +292 | +92 |
| ss_cold | 821 to 1219 | 841 | −20 to +378 | +179 |
| ff_cold | 372 to 770 | 509 | −138 to +261 | +62 |

The replica column is from bench div's run on the old detector (its eight-phase form, which read
middles of +64, +89, +164 and +86 ps). The latency ends come from the bisection of the run on
the new detector. The dividers did not change, and both runs gave the same latency at each of the
eight phases to 0.1 ps.

Plain CMOS delay grows by 1.30, 1.32 and 0.80 times from tt to ss_hot, ss_cold and ff_cold, while
the missing part grows by 1.18, 2.29 and 0.79 times. No CMOS delay centres all four corners, and the
best one leaves ±42 ps. Stages with an hvt or a 5 V pfet on the rising edge gave the CMOS ratios
again. A standard-Vt pass device ahead of the driver slowed ss_cold by up to 16 times as much as
tt, and it stopped toggling there in some sizes.

## Fix

The two output inverters at the head of the replica are replaced by a stand-in for the latch and
the comparator. An inverter drives an lvt pass pfet with its gate on vss, which pulls the gate of
an lvt driver pfet (W = 6 µm, L = 0.35 µm) down to about one threshold above vss. The driver
then pulls `rq0` up with reduced drive, as the comparator's output pfet does, whose gate only
swings down to its mirror's diode level. An nfet of the output
driver's size, gated by the inverter, pulls `rq0` down. The node `rg` drives gates only, so no
current flows once an edge has passed. The stand-in has five transistors in place of the four
inverter devices, and ref to rq0 now takes 156, 202, 272 and 115 ps.

## Results

Bench div (`signoff sim signoff/wolquad.toml div --corner C`):

| corner | replica (ps) | release error range (ps) | middle (ps) |
|---|---|---|---|
| tt | 711 | −194 to +204 | +4.9 |
| ss_hot | 925 | −207 to +192 | −7.6 |
| ss_cold | 1011 | −190 to +208 | +9.0 |
| ff_cold | 557 | −185 to +214 | +14.4 |

The middle now sits within 15 ps of zero at every corner. The worst error over phases is 204 to
214 ps, which is 200 ps for half the step plus the residue of the centring. At ss_cold one
bisection step (phase 1.219 of 8) fell just after the step, and there the latch took one more
period, which gave +608 ps. The release at phase 1.25 of 8 was regular again, so the window is
at most 3 ps wide, so about one release
in a hundred at ss_cold could start from a +600 ps error. The replica cannot remove this, because
it comes from the latch's decision right at the step. The other corners showed no such case in
their five bisection steps.

The bench took 11 minutes for tt and ss_cold side by side and 10.5 minutes for ss_hot and
ff_cold, on a shared machine.

The detector's own figures in `benches/pfd_tt.sp` (plain ngspice, tt) did not move:

| figure | before | after |
|---|---|---|
| replica, ref to ref_late (ps) | 638 | 712 |
| up and dn pulses at zero offset (ps) | 369, 477 | 369, 478 |
| up − dn at −100, −20, 0, 20, 100 ps (ps) | −208, −128, −108, −88, −8 | −209, −129, −109, −88, −9 |
| reset delay, nand to clear (ps) | 189.3 | 189.3 |
| up after dn at zero offset (ps) | 52.5 | 52.6 |

Bench div places `rst` on the reference crossing. The logic's own delay from its clock to
`div_rst` is not in it, because the logic is not built as gates yet, and it will add to every
release error. The behavioural loop assumes 0.12 ns for it.

## Bench model with the new replica

Bench `model` (`signoff sim signoff/wolquad.toml model --corner C`, the four corners side by
side) on this detector:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| replica (ps) | 709 | 924 | 1008 | 554 |
| release error at the bench's phase (ps) | +108 | +108 | +61 | +97 |
| cold lock (µs, row at most 15) | 8.63 | 17.57 | run stopped | 8.60 |
| relock (µs, row at most 2) | 1.27 | 5.43 | run stopped | 1.32 |
| bandwidth (MHz) | 2.08 | 1.76 | 2.53 | 1.43 |
| phase margin (deg) | 60.4 | 61.8 | 60.0 | 55.6 |
| reference spur (dBc) | −87.8 | −82.5 | −82.0 | −94.3 |
| run time (min) | 18.3 | 19.5 | 17.1 | 26.2 |

At ss_cold the bench printed the bandwidth, margin and spur before the cold-lock run stopped it,
so signoff counts them as not measured. At ss_hot and ss_cold the lock runs miss, and the cause is in the behavioural detector, not in
the loop. The lock flag rises at 7.7 µs in both runs, as before, but afterwards the edge error
jumps by 100 to 500 ps about once every 40 cycles. A scratch rerun of bench model's cold-lock
deck at ss_cold with up and dn saved showed the cause: in those cycles up or dn stays high for
6.6 to 7.0 ns, until about 200 ps after the falling edges, instead of the usual 230 to 250 ps.
The model's replica is one RC stage (a time constant of 1.43 ns for 1.0 ns) and a gate that
switches over 40 mV, which is the case that the note on the model's replica edge already
suspected near 1 ns. With the same deck at a replica of 929 ps the last jump still came at
18.7 µs. With the RC stage replaced by a second reference source 1.0 ns later, through 50 Ω with
100 ps edges, the edge error settled at 9.57 µs and jumped only twice after 8 µs, so the loop
itself locks. The model's replica needs sharp edges before bench model can judge a replica near
1 ns.

The model's replica is now a delayed copy of the reference source, and bench model then met
cold_lock and relock at every corner (doc/notes/model-replica-edge.md).
