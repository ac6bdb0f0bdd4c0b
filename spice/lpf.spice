* wolquad loop filter

.subckt lpf vcp vtune vpre vdd vss

* R1 and C1, the zero
xr1 vcp nz vss sky130_fd_pr__res_xhigh_po W=2 L=13.56 $ 14 kOhm, wide so the heads stay under 1 %
xc1a nz vss sky130_fd_pr__cap_mim_m3_1 W=66.93 L=66.93 $ 9 pF
xc1b nz vss sky130_fd_pr__cap_mim_m3_1 W=66.93 L=66.93 $ 9 pF
xc1c nz vss sky130_fd_pr__cap_mim_m3_1 W=66.93 L=66.93 $ 9 pF
xc1d nz vss sky130_fd_pr__cap_mim_m3_1 W=66.93 L=66.93 $ 9 pF

* C2
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 $ 1.2 pF

* R3 and C3, the third pole (the varactors add their own 0.6 to 0.8 pF on vtune)
xr3 vcp vtune vss sky130_fd_pr__res_xhigh_po W=1 L=0.93 $ 2 kOhm
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 0.1 pF

* R1 bypass while vpre is high, so C1 follows the preset
* lvt so it passes 0.85 V from 1.71 V. When off it leaks only across R1, never out of C1
xbn vcp vpre nz vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=24 nf=6 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xbp vcp vpreb nz vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xbip vpreb vpre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xbin vpreb vpre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

.ends lpf
