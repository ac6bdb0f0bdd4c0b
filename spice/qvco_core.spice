* wolquad QVCO core: cross-coupled pair, tail, fixed tank cap and varactors
.subckt qvco_core tp tn vtune en nb vb0 vb1 vb2 vdd vss

* switching pair, wide for gm at the slow corners
xm_p tp tn cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm_n tn tp cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* enable on the drain side, where it also cascodes the tail
xm_en cs en tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ switch
xm_tail tail nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=528 nf=132 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 132 units, 2.64 mA

* fixed tank cap, across the tank so it counts twice per side
xc_fix tp tn sky130_fd_pr__cap_mim_m3_1 W=26.3 L=26.3 $ places the 16 bands

* Varactor groups. The gate side is held at vb0/vb1/vb2 and coupled to the tank through a
* MIM, the n-well side is on vtune, so C falls and f rises as vtune goes up. The kit's C-V is
* centred near +0.3 V, which puts the groups' steps at vtune 0.16, 0.56 and 0.96 V, so the top
* group is given three fingers to hold Kvco up towards 1.3 V. More, smaller fingers would raise
* Q but cost simulation time, and each finger's contact resistance sets a floor anyway.
* The feeds are res_high_po, whose linear model is far cheaper in transient than xhigh_po's.
* group 0
xc_v0p tp v0p sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ coupling, 5 to 10x the group
xr_v0p v0p vb0 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v0p0 v0p vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5 $ varactor
xc_v0n tn v0n sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ coupling, 5 to 10x the group
xr_v0n v0n vb0 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v0n0 v0n vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5 $ varactor
* group 1
xc_v1p tp v1p sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ coupling, 5 to 10x the group
xr_v1p v1p vb1 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v1p0 v1p vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5 $ varactor
xc_v1n tn v1n sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ coupling, 5 to 10x the group
xr_v1n v1n vb1 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v1n0 v1n vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5 $ varactor
* group 2
xc_v2p tp v2p sky130_fd_pr__cap_mim_m3_1 W=28 L=28 $ coupling, 5 to 10x the group
xr_v2p v2p vb2 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v2p0 v2p vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5 $ varactor
xv_v2p1 v2p vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5
xv_v2p2 v2p vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5
xc_v2n tn v2n sky130_fd_pr__cap_mim_m3_1 W=28 L=28 $ coupling, 5 to 10x the group
xr_v2n v2n vb2 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v2n0 v2n vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5 $ varactor
xv_v2n1 v2n vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5
xv_v2n2 v2n vtune vss sky130_fd_pr__cap_var_lvt W=20 L=0.5

.ends qvco_core
