# Block benches ran without signoff's start-up settings

signoff runs every deck with a start-up file in the run's setup folder
(`build/signoff/<run>/spice/.spiceinit`), which holds:

```
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '<project root>' )
```

The block benches under `benches/` were run with a plain `ngspice -b`, so they ran without
`ngbehavior=hsa`, and their figures differed from signoff's for the same netlist. The
compatibility mode changes how the kit's multi-finger devices are evaluated, so a unit mirror
device with nf=1 reads about 6 % less current under `hsa`.

## Fix

`benches/.spiceinit` holds the same settings, with the source path at `..`, which is the
project root when a bench runs from `benches/`. ngspice reads `.spiceinit` from the folder it
runs in, so `ngspice -b NAME_tt.sp` from `benches/` takes it. `benches/cp_corner.py` runs in a
folder of its own under `build/benches/`, so it writes the same file there with the source
path set to the project root, and fails a run whose log lacks ngspice's note
`Compatibility modes selected: hs a`. The `.option method=trap` that signoff adds to each deck
is ngspice's default already.

A single nfet_01v8 (W=20 L=0.5 nf=5, Vgs = Vds = 0.9 V, tt) carried 408.2 µA without the file
and 384.3 µA with it in the same folder, which shows that the file is read.

## Figures that move

`benches/bias_tt.sp` at tt with the bias block as it was before vend moved off the ladder
(schematic, about 15 s each):

| figure | plain ngspice | with `benches/.spiceinit` |
|---|---|---|
| unit current on nb (µA) | 20.08 | 18.78 |
| unit current on pb (µA) | 19.16 | 17.94 |
| unit current on ipump (µA) | 20.001 | 19.998 |
| vmid, vend (V) | 0.8499, 0.4501 | 0.8499, 0.4500 |
| supply current (µA) | 217.1 | 208.1 |

The README's "20 µA unit devices" is the design value. The pump's own current comes from
ipump, which holds within 0.02 %, so the pump's figures follow ipump rather than nb.

`benches/cp_droop_tt.sp` at ff_hot (1.89 V, 125 °C) through `benches/cp_corner.py`, with the
same deck run once more by hand in a folder without the file (schematic, 7 s each):

| figure | plain ngspice | with the start-up file |
|---|---|---|
| worst droop of C1 (mV/ms), the README's 8.7 | 8.701 | 8.702 |
| pump supply current in standby at vcp = 1.3 V (µA) | 233.0 | 226.2 |

These are the only block-bench figures that the README quotes. The other block benches
(`cp_tt.sp`, `cp_preset_tt.sp`, `div_tt.sp`, `pfd_tt.sp`, `lpf_tt.sp`, `buf_tt.sp`,
`iqsense_tt.sp`, `vco_tt.sp`) were not run both ways.
