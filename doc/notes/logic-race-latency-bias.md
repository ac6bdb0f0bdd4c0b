# The band race stays biased by the divider's latency

Each race releases div_rst on a reference edge and asks whether the 64th divider edge after the
first one comes before the 64th reference edge after the one that the first divider edge
follows. The divider's first edge comes 32 oscillator cycles plus its latency after the release,
so the comparison is between 64 divider periods plus the latency and 64 reference periods. The
threshold is therefore 2.5 GHz × (1 + 0.67 ns / 819.2 ns), which is 2.502 GHz, as it was when
the race counted from the release. Counting from the first divider edge does not remove the
latency, because the logic can only start its reference count on an edge of its own clock.

The fifth race then keeps a band that gives 2.500 to 2.502 GHz at vend, and the loop locks
just below 0.4 V. In the logic bench (full run, behavioural loop at its typical values, band
table from bench `vco` at tt and 125 °C) the band table slid by 0 to 30 MHz in 1 MHz steps.
Shifts of +17 and +18 MHz kept band 9 at 2.501 and 2.502 GHz at 0.4 V, and the loop locked
at vtune 0.382 and 0.365 V. The other 29 points locked between 0.40 and 0.89 V. A digital
check in Icarus with an ideal divider had already shown the same two points keeping band 9.

No logic alone can remove the bias, since any start and end it can choose lie on edges of the
reference, half periods apart. Two fixes remain open, and both change more than the logic:
- The race counts reference edges from the replica-delayed reference that the detector uses
  (a second reference input to the logic), while div_rst is still released on the plain one.
- vend sits about 50 mV above the pump's lowest vtune, so a band kept by a biased race still
  locks inside the window. At 40 MHz/V this covers 2 MHz, and the next band still reaches
  2.5 GHz as long as the band overlap stays above about 3 MHz.

We tried the second fix in the model only, with vend at 0.45 V and the same logic, on five
points of the slide. At +16 to +19 MHz the fifth race now gave way to band 8, which locked at
0.95 to 0.89 V, and at +14 MHz band 9 was kept and locked at 0.435 V. The whole slide was not
rerun that way, and the bias itself stays.

The second fix is now in the circuit: the bias ladder gives vend at 0.45 V (its old 0.40 V tap
is now an internal node), and the logic bench's typical values use the same vend. The whole
bench then ran with no failure (`signoff sim signoff/wolquad.toml logic --corner tt`, 52 cases,
every slide point locked inside 0.4 to 1.3 V). The 2 MHz bias itself remains, and a Kvco below
about 40 MHz/V at the bottom of the range would need more than 50 mV of margin.
