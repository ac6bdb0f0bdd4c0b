# Pump: the preset source was too soft for C1

The first pump preset connected vcp straight to vmid or vend through pass gates. Both taps sit
behind about 10 kOhm with 10 pF in the bias block, and they had to charge C1 + C2 (37 pF at tt,
about 43 pF with the varactors at the high-cap corner) through the filter's R1 bypass. That is
a time constant near 0.5 us, and the first 10 pF shares its charge with C1, so vmid itself moved
by tens of mV. The logic wants the preset done within four reference cycles (51 ns).

## Fix

vmid and vend now only reach a gate. A unity-gain amplifier in the pump drives pm, and pm
reaches vcp through the existing preset gates (xtan, xtap). The amplifier is a symmetrical OTA
with an lvt PMOS input pair, because vend is 0.38 V at ss_cold and an NMOS pair would be cut
off there. Its loads are mirrored 1:6 onto pm, which gives about 2 mA of pull either way.

| part | choice and reason |
|---|---|
| bias | 4 units of ipump, since vmid/R holds up at ss_cold where nb falls to about half |
| tail | about 400 uA, L = 0.5 (an L = 0.15 tail lost two thirds of its current to channel-length modulation at 0.45 V of headroom) |
| NMOS mirrors | L = 1, which keeps the drain-voltage error of the pull-down to a few mV at vend |
| xcpm | about 8 pF on pm, so the loop crosses over below the pull-up mirror's pole |
| kick capacitors | vpre and its inverse pull the bias nodes to about their working levels, so the amplifier wakes in about 3 ns rather than 15 |
| enable | a series switch in the bias branch and clamps on every gate node, so nothing flows while vpre is low |

While vpre is low, pm stays clamped to vdum, so xtan and xtap see no voltage across them and
the amplifier's own devices do not touch vcp. The amplifier draws about 1 mA while vpre is high.

Doubling xtan and xtap was tried to lower the series resistance. It did not change the settling
time at ss_cold (57 ns against 57 ns) and raised the leakage out of C1 at ss_hot from 290 pA to
380 pA, so they are back at the first cut's size.

## Attempts

Settling time of vcp to within 10 mV of its target after vpre rises, from 0.4 V to vmid, from
1.3 V to vmid and from 1.3 V to vend (`benches/cp_preset_tt.sp`, schematic):

| version | tt (ns) | ss_cold (ns) |
|---|---|---|
| tail 100 uA from nb, 1:10 mirrors with L = 0.5 | 80, 64, not within 10 mV (11 mV off at vend) | |
| tail 200 uA, 1:8, NMOS mirrors L = 1 | 59, 36, 58 | |
| tail 400 uA with L = 0.15, 1:4 | 70, 65, 99 | |
| input pair 160 um, 1:6 | 43, 40, 55 | 83, 78, 84 |
| bias from ipump | | 75, 70, 75 |
| tail with L = 0.5 | 49, 43, 70 | 67, 57, 75 |
| pull-up mirror L = 0.5, NMOS mirrors L = 1 | 46, 41, 49 | 58, 58, 70 |
| kick capacitors on the bias nodes | | 48, 52, 65 |
| enable switch widened (committed) | 28, 27, 39 | 37, 39, 45 |

## Result

`python3 benches/cp_corner.py benches/cp_preset_tt.sp CORNER` with the committed pump
(schematic, the bias block's own vmid and vend, the filter, and both QVCO cores off with their
varactors on vtune). Times are from vpre rising to the last time the error leaves 10 mV, and
the error at 199 ns is the static offset of the amplifier plus what is left of the tail.

| corner | vcp, 0.4 V to vmid (ns) | 1.3 V to vmid (ns) | 1.3 V to vend (ns) | C1, worst case (ns) | error at 199 ns (mV) | run time (s) |
|---|---|---|---|---|---|---|
| tt | 28 | 27 | 39 | 43 | 2.5 to 3.6 | 80 |
| ss_hot | 36 | 41 | 62 | 70 | 1.3 to 5.5 | 104 |
| ss_cold | 37 | 39 | 45 | 54 | 1.0 to 4.0 | 90 |
| ff_cold | 20 | 17 | 25 | 28 | 2.8 to 3.1 | 103 |

The case from 1.3 V to vend at ss_hot misses the four cycles (51 ns) by 11 ns. Two things add
up there: the filter's R1 bypass is at its weakest at 125 C, so C1 lags vcp by up to 200 mV
while the amplifier slews, and the amplifier's offset at vend is 5.5 mV, which leaves only
4.5 mV for the tail. Longer NMOS mirrors (L = 2) bring the offset down to 1.5 mV in an
operating-point run but put about 8 pF on q1, and a 1 kOhm drop in xqd1's drain (the offset
moves by about 1.4 mV) gave 58 ns. Neither is in the netlist.
