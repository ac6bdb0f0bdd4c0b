* Stand-in for the kit's nfet_01v8, so that bench array runs without the PDK in its tests.
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0
m1 d g s b square_law w={W*1u} l={L*1u}
.model square_law nmos level=1 vto=0.5 kp=100u
.ends sky130_fd_pr__nfet_01v8
