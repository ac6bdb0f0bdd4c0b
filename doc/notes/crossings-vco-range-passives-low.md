# QVCO range at ss with the passives low: the short testbench misses, bench vco meets

The QVCO's short testbench (`benches/vco_tt.sp`, bands 0, 7, 8 and 15 on the array's
schematic) missed `range_low` at the two ss crossings with res and cap low in `make crossings`
on b163c2a. Its lowest frequency, band 0 at vtune 0.4 V, came out at 2.458 GHz at
ss_hot_rc_low (ss, 1.71 V, 125 °C) and 2.468 GHz at ss_cold_rc_low (ss, 1.71 V, −40 °C), against
at most 2.44 GHz. The low MIM corner shrinks the bank and the tank, so every band moves up. At
the other crossings it met, with 2.43 GHz at ff_hot_1v71 the closest.

## What was seen

Bench `vco`, which CI runs on the extracted array over all 16 bands, was run at both crossings
through `signoff sim scripts/crossings.toml vco --corner C` on commit a5cb283, with bench vco
added to the crossings configuration as committed after it (2 runs side by side, 6.1 and 6.5
minutes):

| figure | ss_hot_rc_low | ss_cold_rc_low | limit |
|---|---|---|---|
| lowest frequency (GHz) | 2.418 | 2.432 | at most 2.44 (`range_low`) |
| highest frequency (GHz) | 2.804 | 2.863 | at least 2.56 (`range_high`) |
| smallest band overlap (% of a step) | 62.5 | 141.6 | at least 20 (`band_overlap`) |
| Q lag (deg) | 86.7 to 88.2 | 88.0 to 88.8 | 60 to 120 (`iq_order`) |
| start-up loop gain | 3.20 | 3.11 | at least 2 (our own goal) |

Bench vco simulates the extracted array with its wiring capacitance and loads the tanks with
the real buffers and divider, where the short testbench has the schematic and stand-in loads,
so its frequencies are lower and the range holds at both crossings. The margin at
ss_cold_rc_low is 8 MHz, against 28 MHz at ff_cold (bench vco on commit 2d30713, 2.412 GHz).

## Cause and fix

Nothing failed on the netlist that CI judges, so no circuit was changed. The thin margin at
ss_cold_rc_low should be kept as a row: bench vco at ss, 1.71 V, −40 °C with res and cap low
holds `range_low`.
