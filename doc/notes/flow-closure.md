# The logic through the stock OpenROAD flow

`flow/run.py` takes `rtl/wolquad_ctrl.sv` through the kit's stock OpenROAD flow for sky130hd, from
synthesis (Yosys with slang) to detailed routing and the final extraction, in `build/flow`. The
flow repairs timing at two corners, slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V). The
kit has no 125 °C view and no ss view at 1.71 V, so both are one step past our own corners. Once
routed, the script loads each corner's Liberty alone in OpenSTA with our SDC and the flow's SPEF,
and prints the worse setup and hold slack of the two and the routing DRC and antenna count.

The SDC has three clocks. `clk` is the reference at 12.8 ns. `ref_late` is the same reference after
the detector's replica, with the replica's delay as source latency, so the race's end request from
the falling edge stays timed. `fdiv` is asynchronous to both and gets a 10 ns period, where the
top band at ff_cold (2.78 GHz in bench `vco`) gives 11.5 ns. Every figure below comes from the routed layout
and the flow's own RC extraction.

## Runs

| run | utilization, density | output budget | setup (ns) | hold (ns) | violations | detailed route | whole run |
|---|---|---|---|---|---|---|---|
| 1 | 40 %, 0.60 | 4.0 ns | −0.017 | 0.107 | 0 | 176 s | 4 min 45 s |
| 2 | 40 %, 0.60 | 2.0 ns | 0.23 (slow) | not read | 0 | 397 s | 8 min 36 s |
| 3 | 30 %, 0.50 | 2.0 ns | 0.2084 (slow) | 0.1239 (fast) | 0 | 175 s | 5 min 01 s |
| signoff sim, sim1 | as run 3 | 2.0 ns | 0.2084 (slow) | 0.1239 (fast) | 0 | | 5 min 05 s |
| 4, setup margin 0.3 ns | 30 %, 0.50 | 2.0 ns | 0.5286 (slow) | 0.1239 (fast) | 0 | 171 s | 4 min 56 s |
| signoff sim, sim2 | as run 4 | 2.0 ns | 0.5286 (slow) | 0.1239 (fast) | 0 | | 5 min 01 s |

Run 1 is the flow's own final report (worst of both corners in one session), the others are our
OpenSTA runs one corner at a time. All ran on one core.

Run 1 missed setup on `div_rst` by 17 ps. It leaves on the falling edge, and its output delay was
a flat 4 ns, about 30 % of the period, so it had 2.4 ns. At the slow corner the clock tree takes
0.9 ns and the set flop (`dfstp_1`) 1.1 ns. The flow could not close it by sizing. The output
budget now follows the receivers: `div_rst` goes to the retiming flop on the reference in the
analog block and `pfd_rst` releases the detector's flops, and 2 ns covers their setup or
recovery, the offset of their clock from our `clk` port and the wire.

Run 2 met setup, but the detailed router spent 397 s in its stubborn-tile iterations on four
met1 shorts between two buffer nets, and the whole run took 8.6 minutes of its 10. At 30 %
utilization and a placement density of 0.5 the router converges in five iterations. In run 2
our Tcl printed OpenSTA's worst slack in seconds, which rounded to zero, so its hold figure was
not read and its setup figure is read from the path report. The script now prints nanoseconds.

Run 3 met every row with 0.21 ns of setup slack, on the half-period path described below. With
SETUP_SLACK_MARGIN at 0.3 ns the flow's repair after the tree and after global routing also
works on paths that meet by less than that, and run 4 ends with 0.53 ns at no cost in run time.

## What the runs show about the logic

The tightest setup path is the half-period path from the falling-edge Gray sample
(`gray_sample`) through its decode and the window compare into the lock monitor's flops on the
rising edge (0.21 ns at slow in sim1, 0.53 ns in sim2 with the setup margin). A change in that
logic or a longer tree can eat this, and a rising-edge register after `gray_sample` would give
it a whole period.

At the slow corner `div_rst` reaches its port 2.57 ns after the falling edge (1.35 ns with the
typical Liberty at 25 °C and 1.80 V, 0.90 ns at fast, each with the 5 % derate, in sim1 and sim2
alike). Bench `div` simulates the release error for launches of 0 to 1.5 ns after the falling
edge, so the slow end is not covered by a run, though the next rising edge is still 3.8 ns away.

`rst_n` enters every flop's asynchronous reset with no synchroniser in the logic. The SDC times
its release like any other input, so it must come from a flop on the reference.
