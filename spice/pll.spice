* wolquad loop, all analog blocks

.subckt pll ref en vco_en cp_en sense_en div_rst pfd_rst vpre vpsel b0 b1 b2 b3 t0 t1 t2 t3 t4
+ icode0 icode1 icode2 clk_ip clk_in clk_qp clk_qn fdiv win iq_cmp fdiv_logic ref_late vtune vdd vss

* bias
xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias

* detector, pump, filter
* div_rst is the logic's, and the detector retimes it into rst_div on the reference
xpfd ref fdiv pfd_rst up upb dn dnb div_rst rst_div ref_late vdd vss pfd
xcp up upb dn dnb cp_en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd vss cp
xlpf vcp vtune vpre vdd vss lpf

* oscillator
xvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 vco_en vpre nb vcas vb0 vb1 vb2 vdd vss qvco

* feedback divider
xdiv2 ip in qp qn vco_en rst_div nb div2_out vdd vss div2_cml
xdiv16 div2_out rst_div fdiv win fdiv_logic vdd vss div16_tspc

* output phases: k takes (p, n), k' takes (n, p)
xbuf_ip ip in vco_en nb clk_ip vdd vss cml2cmos
xbuf_in in ip vco_en nb clk_in vdd vss cml2cmos
xbuf_qp qp qn vco_en nb clk_qp vdd vss cml2cmos
xbuf_qn qn qp vco_en nb clk_qn vdd vss cml2cmos

* I/Q phase sensor
xiq clk_ip clk_in clk_qp clk_qn ref sense_en iq_cmp vdd vss iqsense

.ends pll
