# qvco_array layout: DRC and LVS failures and the band steps

`layout/qvco_array.py` draws one half of the array (a tank's band bank, trim bank, switches,
plate bias resistors and its core's coupling pair) and places it twice, the Q half mirrored
about the centre. The centre holds the gate crossings between the cores and the five trim
inverters, and the I half's third resistor lanes hold the gate bias divider. Every device is
drawn by the script itself. `make layout-plot` draws `doc/img/layout_qvco_array.png` from the
GDS (commit 48026b6, drawn layout, not extracted).

## Failures met on the way

Each was seen in `signoff run signoff/qvco_array.toml --only drc,lvs,pex`, or in the same run
on a small trial cell while the device helpers were written.

| check | what was seen | cause | fix |
|---|---|---|---|
| Magic DRC (trial cell) | licon.9 + psdm.5a on the PMOS | the gate bar's contacts sat 0.22 um from the p-diffusion, which needs 0.235 um | bar contacts moved to 0.24 um from the diffusion for both device kinds |
| LVS (trial cell) | gate nets apart from their labels | the gate bars had contacts but no li over them | li drawn over every bar |
| KLayout m1.2, Magic met1.2 | 656 spacing markers beside the coupling pairs | the substrate tap there was joined to the tail's last stripe, which is a drain; the last source stripe is the one before it | tap joined to the last source stripe |
| KLayout m1.2 | coupling gate pad 0.125 um from a source via pad | gate pads were 0.3 um from the device edge | every gate pad now 0.4 um from its device |
| LVS | ports t1, t3 and t4 shorted to vdd | three trim resistors dropped to their control lines at x values off the column boundaries, onto switch gate pads | drops moved onto boundaries (0.5 + 3k um in the half's frame) |
| LVS | gate inputs of the I core's n side and the Q core's p side merged | in the centre, the qn to ign line crossed the in to qgp line, both on met3 | the qn to ign vertical now runs on met4 |
| LVS | ixp, ixn, qxp and qxn merged with the tank nets | the tank bus over the trim units ran on into the core region and touched the lag MIMs' top plates | that bus sheet stops at the band bank |
| LVS | enable W=8 against W=16 | enable drawn with two fingers | four fingers of 4 um, as in the schematic |

We also found that the vdd lines above and below the switch row met only through the poly of
the switch gates. A met3 strap in the centre now joins them.

## Band steps

The locked row allows no band step above 125 % of the mean. We checked the steps with a
throwaway AC run at 2.5 GHz on the I tank (tt, trim code 16, en high, vcas 1.2 V, nb 0.7 V),
not with bench `array`, which was not written yet. The same run on the schematic gives 105.9 %.

| unit order and bit lines | largest step (% of mean) |
|---|---|
| binary interleave, bit lines 0.5 um apart | 114.8 |
| same, with vss shields between bit lines 1 um apart | 123.4 |
| centroid order, longest line beside the shortest | 104.4 |

In the interleaved order the bit 3 line ran beside the bit 2 line for about 80 um, with 10 fF
between the two plate nodes. A bit's plate load then depended on whether its neighbour was
switched, so the step from code 11 to 12 came out 8 fF larger than the one from 3 to 4.
Shields removed that coupling but added plate load in proportion to line length, and the
interleave gives bits 1 and 2 the longest lines per unit, so the 7 to 8 step grew. In the
centroid order each bit's units sit together about the middle column, the lines are about
as long per unit for every bit, and the longest line only runs beside the shortest. The plate
load per unit is now 11.0, 11.2, 10.4 and 9.4 fF for bits 0 to 3 (extracted, each side), and
the ss and ff runs give 104.4 % too.

No schematic change was needed. The plate bias resistors extract as
`sky130_fd_pr__res_high_po_0p35`, which netgen matches with the schematic's
`sky130_fd_pr__res_high_po`.

Bench `array` on the drawn array (`signoff run signoff/qvco_array.toml`, extracted, commit
879e7b0) gives 104.4 % at tt, 103.9 % at ss_hot and 104.9 % at ff_cold.
