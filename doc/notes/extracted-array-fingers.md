# Extracted array: one instance per finger

The first runs of bench `vco` on the extracted array took twice as long as on the schematic:
10.8 minutes at ss_hot against 5.0 (`signoff sim signoff/wolquad.toml vco --corner ss_hot`, two
simulations side by side). A 6 ns transient of the loaded QVCO at ss and 125 °C showed the same
3023 time points and 9150 iterations either way, but 15.3 s of matrix load against 7.1 s.

Magic writes every finger of a transistor as an instance of its own, so the extracted array
holds 350 BSIM4 instances where the schematic has 40 (a tail alone is 66 fingers). The 971
wiring capacitors cost little beside them.

`scripts/fold_fingers.py` folds the fingers of each transistor back into one instance with `m`
equal to their count, and `make build` writes the folded netlist from `signoff extract`'s. The
wolquad configuration names it as the array's `extracted` netlist, so signoff matches it against
the schematic before every bench simulates it. Magic draws alternate fingers with drain and source
swapped, so the junction areas and perimeters are summed net by net. A first fold that summed them
by position put 0.017 % on the frequency; the net-by-net fold gives 2.135794 GHz in the same 6 ns
run, the same to seven digits as the unfolded netlist, in 11.1 s of analysis against 21.9 s
(10.0 s for the schematic). Bench `vco` at ss_hot then took 5.5 minutes.
