# NMOS mirrors with nf > 1 carry more than their unit count

The nb and ipump diodes were first drawn as one W=8 nf=2 device each (two units). The unit
mirror in the testbench then read 10.8 µA while the core ran at 11.4 µA, because a multi-finger
`nfet_01v8` is stronger per unit than the single-finger unit that defines nb. At tt, L=0.5,
Vgs=0.71 V and Vds=0.9 V we measured:

| device | current per 4 µm of width |
|---|---|
| W=4 nf=1 (the unit) | 11.24 µA |
| W=8 nf=2 | 12.20 µA |
| W=16 nf=4 | 12.20 µA |
| W=8 nf=1 | 12.43 µA |

The PMOS unit (W=8 nf=1) and W=16 nf=2 gave the same current per unit.

The bias block now builds its NMOS output diodes from repeated W=4 nf=1 instances, so nb and
ipump are exactly the gate voltage of one unit. Note that a block mirroring N units as
W=4N nf=N from nb gets about 8.5 % more than N times 20 µA, which should be counted in its
sizing or avoided by repeating nf=1 instances.
