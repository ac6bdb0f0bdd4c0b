* wolquad QVCO: two cores, two coils, the array
.subckt qvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en vpre nb vcas vb0 vb1 vb2 vdd vss

* nb's own filter: the tails turn the beta multiplier's flicker on nb into frequency (about
* 440 MHz/V at ss, -40 C), and the loop passes it near its bandwidth. The tails draw no DC gate
* current, so the bias point stays. The bypass is on while the loop is preset (start, band
* search), so the tails follow nb at once and the filter only runs with the loop closed.
xr_nbf nb nbf vss sky130_fd_pr__res_xhigh_po w=1 l=100 $ about 200 kOhm, corner near 80 kHz with xc_nbf
xc_nbf nbf vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 $ about 10 pF
xm_nbf nb vpre nbf vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ bypass, a few kOhm: settles xc_nbf in about 100 ns

* tanks
xcoil_i ip in vdd coil
xcoil_q qp qn vdd coil

* cores
xcore_i ip in vtune en nbf vb0 vb1 vb2 vdd vss qvco_core
xcore_q qp qn vtune en nbf vb0 vb1 vb2 vdd vss qvco_core

* banks, trim and coupling
xarray ip in qp qn b0 b1 b2 b3 t0 t1 t2 t3 t4 vcas en nbf vdd vss qvco_array

* wire estimates: tank routing to the coil, the array and the four buffers
cw_ip ip vss 25f
cw_in in vss 25f
cw_qp qp vss 25f
cw_qn qn vss 25f
.ends qvco
