* wolquad bias: beta multiplier, vmid/R pump current, reference ladder, vend reference
.subckt bias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss

* enable inverter
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum

* beta multiplier, K = 4
xm1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xm2 pcore ncore ns vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ four units
xm3 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xm4 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
* sets the unit current, 20 uA at tt. Kept wide and long: a short xhigh_po
* has a voltage-coefficient term that lets Newton land on a false state.
xrs ns vss vss sky130_fd_pr__res_xhigh_po w=4 l=7.5

* start-up: xs stays high until ncore comes up, and the kick pulls pcore down
xmsu_load xs enb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ weak, under 1 uA
xmsu_sense xs ncore vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ beats the load
xmsu_off xs enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum
xmsu_kick pcore xs vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ a few tens of uA

* power-down clamps
xmpd_nc ncore enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum
xmpd_pc pcore en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum
xmpd_nb nb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum
xmpd_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum
xmpd_og og en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum
xmpd_ip ipump enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ minimum

* nb output, two units for drive
xmnb_src nb pcore vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ two units
* two nf=1 units: a W=8 nf=2 device carries about 8 % more than two units
xmnb_a nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xmnb_b nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF

* pb output, two units for drive
xmpb_snk_a pb ncore vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xmpb_snk_b pb ncore vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ two units
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF

* pump reference: the amplifier holds vmid across rpump
xmota_tail tail ncore vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
* lvt pair, so the tail keeps its headroom under 0.85 V inputs at ss cold
xmota_a da xr tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xmota_b og vmid tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xmota_la da da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ same density as xmrp
xmota_lb og da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ same density as xmrp
xcog og vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ dominant pole, about 3 pF
xmrp xr og vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ long for mirror accuracy
* same type as the filter's R1, 42.5 kOhm
xrpump xr vss vss sky130_fd_pr__res_xhigh_po w=1 l=20.4
xmip_src ipump og vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ twice xmrp
xmip_a ipump ipump vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xmip_b ipump ipump vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xcip ipump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF

* reference ladder, about 20 uA, for the varactor taps, vcas and vmid
xmlad_sw ltop enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ about 250 ohms on
xrlad_cas ltop vcas vss sky130_fd_pr__res_xhigh_po w=1 l=6.934 $ vcas 1.50 V
xrlad_b2 vcas vb2 vss sky130_fd_pr__res_xhigh_po w=4 l=4.85 $ vb2 1.45 V, short segment drawn wide as xrs
xrlad_b1 vb2 vb1 vss sky130_fd_pr__res_xhigh_po w=1 l=7.044 $ vb1 1.15 V
xrlad_mid vb1 lmid vss sky130_fd_pr__res_xhigh_po w=1 l=7.044 $ lmid 0.85 V
xrlad_low lmid vss vss sky130_fd_pr__res_xhigh_po w=1 l=19.978 $ bottom

* vend reference: a unit of the beta multiplier's current into a PNP's Vbe and a resistor
* Vbe falls about 1.5 mV/K, and the current rises with the beta multiplier's own voltage (ns),
* so the top node sits near 1.1 V at every corner and temperature, and the divider takes it to vend.
* vend must not follow the supply, because it sets how far below vmid the band race looks.
xmve_src ve pcore vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit
xrve_x ve vbe vss sky130_fd_pr__res_xhigh_po w=1 l=12.5 $ about 26 kOhm, sets the temperature slope to zero
xqve vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ larger of the kit's two fixed PNPs, so one unit runs at low current density
* vend 0.45 V: 0.41 of ve, 240 kOhm so the divider takes about a quarter of the unit
xrve_a ve vend vss sky130_fd_pr__res_xhigh_po w=1 l=67 $ upper leg, 0.59 of the divider
xrve_b vend vss vss sky130_fd_pr__res_xhigh_po w=1 l=47 $ lower leg, 0.41 of the divider, same type so the ratio holds over process
xmpd_ve ve enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ power-down clamp, minimum

* vmid and vb0 share the 0.85 V tap through their own resistors, so the
* preset and the varactors do not kick each other
xriso_mid lmid vmid vss sky130_fd_pr__res_xhigh_po w=1 l=4.8 $ about 10 kOhm
xriso_b0 lmid vb0 vss sky130_fd_pr__res_xhigh_po w=1 l=4.8 $ about 10 kOhm

* tap decoupling
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF
xcb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF
xcb0 vb0 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF
xcend vend vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF

.ends bias
