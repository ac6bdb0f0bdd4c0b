* cml2cmos stand-in: comparator and an output stage sized for 100 fF

.subckt cml2cmos inp inn en nb out vdd vss
ncompare inp inn en mid vdd vss gate_compare
ndrive mid vss vdd out vdd vss gate_drive
.model gate_compare wq_gate op=6 vwindow=0.2
.model gate_drive wq_gate op=0 rout=200 cout=5f
.ends cml2cmos
