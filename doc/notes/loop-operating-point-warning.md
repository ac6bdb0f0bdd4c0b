# ff_cold tuning runs stopped on a passing warning

The first lock-point search at ff_cold stopped after its first open-loop run with "ngspice
failed". The operating point search there goes through gmin stepping, in which a varactor's
`cosh` overflows, and then source stepping, which warns "singular matrix: check node ..." once
and completes. The transient then ran to its end. The bench's log check counted every "singular
matrix" as fatal.

Only a singular matrix that is not a warning now fails a run. A fatal one still ends in
"simulation(s) aborted", which the check also catches, and every wrdata file must reach the stop
time.
