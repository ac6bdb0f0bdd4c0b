* wolquad QVCO core: cross-coupled pair, tail, fixed tank cap and varactors
.subckt qvco_core tp tn vtune en nb vb0 vb1 vb2 vdd vss

* switching pair, wide for gm/Id at ss, -40 C, where the bias gives its least current
xm_p tp tn cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm_n tn tp cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=90 nf=18 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* enable on the drain side, where it also cascodes the tail
xm_en cs en tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ switch
xm_tail tail nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=384 nf=96 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 96 units, 1.92 mA: more swing at 125 C pulls the tuning flat

* fixed tank cap, across the tank so it counts twice per side
xc_fix tp tn sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ places the 16 bands, with the drawn array's wiring on the tank

* Varactor groups. The gate side is held at vb0/vb1/vb2 and coupled to the tank through a
* MIM, the n-well side is on vtune, so C falls and f rises as vtune goes up. The kit's C-V is
* centred near +0.3 V gate-to-well, so the ladder's 0.85, 1.15 and 1.45 V put the groups' steps
* at vtune of about 0.56, 0.86 and 1.16 V, inside the pump's 0.4 to 1.3 V. The groups are equal
* so that Kvco is about the same wherever the loop locks. One finger a group keeps the transient
* cheap, since each cap_var_lvt instance costs several MOSFETs' worth of time.
* The feeds are res_high_po, whose linear model is far cheaper in transient than xhigh_po's.
* group 0
xc_v0p tp v0p sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ coupling, about 5x the group
xr_v0p v0p vb0 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v0p v0p vtune vss sky130_fd_pr__cap_var_lvt W=16 L=0.5 $ span of 1.5 steps at ss, 125 C
xc_v0n tn v0n sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ coupling, about 5x the group
xr_v0n v0n vb0 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v0n v0n vtune vss sky130_fd_pr__cap_var_lvt W=16 L=0.5 $ as xv_v0p
* group 1
xc_v1p tp v1p sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ coupling, about 5x the group
xr_v1p v1p vb1 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v1p v1p vtune vss sky130_fd_pr__cap_var_lvt W=16 L=0.5 $ as xv_v0p
xc_v1n tn v1n sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ coupling, about 5x the group
xr_v1n v1n vb1 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v1n v1n vtune vss sky130_fd_pr__cap_var_lvt W=16 L=0.5 $ as xv_v0p
* group 2
xc_v2p tp v2p sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ coupling, about 5x the group
xr_v2p v2p vb2 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v2p v2p vtune vss sky130_fd_pr__cap_var_lvt W=16 L=0.5 $ as xv_v0p
xc_v2n tn v2n sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ coupling, about 5x the group
xr_v2n v2n vb2 vss sky130_fd_pr__res_high_po W=0.35 L=20 $ bias feed, 20k
xv_v2n v2n vtune vss sky130_fd_pr__cap_var_lvt W=16 L=0.5 $ as xv_v0p

.ends qvco_core
