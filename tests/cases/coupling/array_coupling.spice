* coupling devices of a folded qvco_array, in the extracted netlist's form
.subckt qvco_array ip in qp qn b0 b1 b2 b3 t0 t1 t2 t3 t4 vcas en nb vdd vss
xm_icn ics ign ixn vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=1.06667 as=0.825 pd=7.09333 ps=5.33
xm_qct qct nb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 m=66 ad=0.677576 as=0.677576 pd=4.46 ps=4.46
xm_ict vss nb ict vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 m=66 ad=0.677576 as=0.677576 pd=4.46 ps=4.46
xm_icp ixp igp ics vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=0.825 as=1.06667 pd=5.33 ps=7.09333
xm_qcen qct en qcs vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 m=4 ad=0.95 as=0.66 pd=6.475 ps=4.33
xm_icen ict en ics vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 m=4 ad=0.95 as=0.66 pd=6.475 ps=4.33
xm_qcp qcs qgp qxp vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=1.06667 as=0.825 pd=7.09333 ps=5.33
xm_qcn qcs qgn qxn vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=1.06667 as=0.825 pd=7.09333 ps=5.33
xm_ikp ip vcas ixp vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=0.825 as=1.06667 pd=5.33 ps=7.09333
xm_ikn in vcas ixn vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=0.825 as=1.06667 pd=5.33 ps=7.09333
xm_qkp qp vcas qxp vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=0.825 as=1.06667 pd=5.33 ps=7.09333
xm_qkn qn vcas qxn vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=6 ad=0.825 as=1.06667 pd=5.33 ps=7.09333
xm_ib0 ib0b vdd ib0a vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=3 ad=1.06667 as=1.06667 pd=7.09333 ps=7.09333
Cw1 ics ict 3.04365e-15
.ends qvco_array
