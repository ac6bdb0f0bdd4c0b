* wolquad CML-to-CMOS output buffer

.subckt cml2cmos inp inn en nb out vdd vss

* tank coupling, about 7 fF seen from each input
xcin_p inp gp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12.5 fF, small so the pair is not overdriven
xcin_n inn gn sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12.5 fF
xrb_p gp vg vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ 50 kOhm
xrb_n gn vg vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ 50 kOhm

* pair gate bias, vdd minus one lvt vgs, at 0 V when en is low
xmg vdd en vg vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=6 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ lvt for headroom under the tail
xrg vg vss vss sky130_fd_pr__res_xhigh_po_0p35 l=28 $ 200 kOhm, about 5 uA

* pair, 20-unit tail (400 uA)
xm1 dn gp cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ pair
xm2 dp gn cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ pair
xmt cs nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 20 units
xrl_n vdd dn vss sky130_fd_pr__res_high_po w=1 l=4 $ about 1.7 kOhm
xrl_p vdd dp vss sky130_fd_pr__res_high_po w=1 l=4 $ about 1.7 kOhm
cw_dn dn vss 2f $ wire estimate
cw_dp dp vss 2f $ wire estimate

* duty loop: x sits at the average of w, three inversions down the chain, so the
* chain biases itself at its own trip point. Since the first two stages were
* made faster, 150 kOhm no longer relaxes at low swing, and the loop is fast
* enough to sit inside the trim loop at ss, 125 C.
xcc dp x sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xrf x w vss sky130_fd_pr__res_xhigh_po_0p35 l=21 $ about 150 kOhm

* duty trim. The loop above holds the mean of w at the trip point, not at
* mid-rail, and leaves the driver out, so an OTA compares the mean of out with
* half the supply and pulls x through a resistor equal to the loop's. The mean
* of w then moves as far as ctl does, the other way.
xrc ctl x vss sky130_fd_pr__res_xhigh_po_0p35 l=21 $ about 150 kOhm, equal to xrf for a trim gain of one
xcc_ctl ctl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.46 pF, dominant pole, settles in about 10 ns

* mean of out, two sections of 0.4 ns. The resistors are wide and long for their value, because
* at w=0.35 l=2.8 the kit's voltage coefficient let ngspice find false operating points with f2
* far outside the rails.
xrf1 out f1 vss sky130_fd_pr__res_xhigh_po_1p41 l=13.8 $ about 20 kOhm
xcf1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF
xrf2 f1 f2 vss sky130_fd_pr__res_xhigh_po_1p41 l=13.8 $ about 20 kOhm
xcf2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF

* half supply
xrr1 vdd ref vss sky130_fd_pr__res_xhigh_po_5p73 l=100 $ about 35 kOhm, 570 um2 for 0.2 % matching
xrr2 ref rb vss sky130_fd_pr__res_xhigh_po_5p73 l=100 $ about 35 kOhm
xmrs rb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ off when disabled, wide so that it drops under 1 mV

* OTA, 10 uA from nb
xma da ref ot vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ lvt for headroom above the tail at ss, -40 C
xmb ctl f2 ot vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ 8 um2 against offset
xmla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ lvt, a standard pfet needs 1.2 V at ss, -40 C and starves the pair
xmlb ctl da vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ mirror
xmot ot nb os vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ half a unit
xmos os en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ off when disabled, also where nb stays up

* first two stages are lvt: at ss, -40 C and 1.71 V standard devices have too
* little overdrive at mid-rail to amplify a 2.5 GHz signal. Their nfets are at
* the shortest length, because at 0.35 um the chain's gain at 2.5 GHz fell
* below one by the NAND at ss, -40 C and edges were dropped. The lvt pfet has
* no shorter bin.
xmp1 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4.8 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ p/n 1.6 puts the trip point at mid-rail
xmn1 y x s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ inverter 1
xmf1 s1 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ footer
xmp2 z y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ inverter 2
xmn2 z y s2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ inverter 2
xmf2 s2 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ footer

* NAND with en, holds out low when disabled
xmp3 w z vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ NAND
xmp3e w en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ hold
xmn3 w z s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ NAND
xmf3 s3 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ footer

* output driver, 100 fF lane load
cw_w w vss 3f $ wire estimate
xmp4 out w vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=36 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ driver
xmn4 out w vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ driver

* Operating point guess near the settled bias. x is held only by its two 150 kOhm poly
* resistors, and without it ngspice found, in a bench iq run at ss and -40 C, a false
* operating point with x at -239 V and the output stuck low.
.nodeset v(x)=0.86 v(y)=0.86 v(z)=0.86 v(w)=0.81 v(out)=0.855 v(f1)=0.855 v(f2)=0.855
+ v(ref)=0.855 v(ctl)=0.93 v(da)=0.94 v(ot)=0.27

.ends cml2cmos
