Output duty cycle: QVCO near 2.5 GHz with the trim at mid code, four buffers into 100 fF and the I/Q sensor
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/coil.spice
.include spice/qvco.spice
.option num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0

* Band 13 at 0.68 V. Bench vco in the CI run on commit 4b4d81a put 2.5 GHz in band 13 at 0.627 V
* at ss, 125 C and at 0.734 V at ss, -40 C. At 0.68 V this bench ran at 2.502 and 2.494 GHz
* there without mismatch.
vtune vtune 0 0.68
ven en 0 {vdd}
vbb0 b0 0 {vdd}
vbb1 b1 0 0
vbb2 b2 0 {vdd}
vbb3 b3 0 {vdd}
vtt0 t0 0 0
vtt1 t1 0 0
vtt2 t2 0 0
vtt3 t3 0 0
vtt4 t4 0 {vdd}

* divider held in reset for the operating point, as in the vco bench
vdiv_rst div_rst 0 dc {vdd} pwl(0 {vdd} 50p {vdd} 70p 0)

* sensor running as during the trim, its comparator's clock held low
vsense_en sense_en 0 {vdd}
vsense_clk sense_clk 0 0

* bias and oscillator
xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias
xvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en vss nb vcas vb0 vb1 vb2 vdd vss qvco

* divide-by-2 on I, its dummy on Q
xdiv2 ip in qp qn en div_rst nb div2_out vdd vss div2_cml

* output buffers, k on (p, n) and k' on (n, p), each into 100 fF
xbuf_ip ip in en nb clk_ip vdd vss cml2cmos
xbuf_in in ip en nb clk_in vdd vss cml2cmos
xbuf_qp qp qn en nb clk_qp vdd vss cml2cmos
xbuf_qn qn qp en nb clk_qn vdd vss cml2cmos
xcl_ip clk_ip vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcl_in clk_in vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcl_qp clk_qp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcl_qn clk_qn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* I/Q sensor on the four outputs
xiq clk_ip clk_in clk_qp clk_qn sense_clk sense_en iq_cmp vdd vss iqsense

* Kick start, bench sources only. ngspice solves the operating point with the sources' DC value
* (zero), so each source drives 11 mA into its tank from time zero until it drops, Q 0.1 ns after
* I. At ss, -40 C the first swing was about 0.7 V and the tanks had settled by 4 ns.
istart_i ip in dc 0 pwl(0 11m 0.1n 11m 0.12n 0)
istart_q qp qn dc 0 pwl(0 11m 0.2n 11m 0.22n 0)

.nodeset v(xbias.og)=0.65 v(xbias.da)=0.65 v(xbias.xr)=0.85 v(xbias.tail)=0.28

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* source stepping at once where the first Newton pass fails, as in the vco bench
option gminsteps=0

* 1 TOhm from every node to ground. Without it source stepping sometimes passed through a point
* where a resistor of the I/Q sensor overflowed, and ngspice printed an error although it
* went on to the right operating point.
option rshunt=1e12

* Only 20 to 32 ns is kept, 30 periods for the post script. Without mismatch at ss, -40 C the
* duty loops had settled by 20 ns: each 5 ns from there to 40 ns read within 0.15 % of the others.
save clk_ip clk_in clk_qp clk_qn vdd ip in
tran 5p 32n 20n 8p
let tank_i = v(ip) - v(in)
wrdata duty.txt v(clk_ip) v(clk_in) v(clk_qp) v(clk_qn) v(vdd) tank_i
.endc
.end
