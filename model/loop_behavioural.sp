wolquad loop
.option num_threads=1
.option method=trap

* a tighter reltol holds the divider's numerical edge jitter near 0.1 ps at 4 ps steps
.option reltol=1e-4

.include ../spice/pll.spice

* blocks
.include standin/bias.spice
.include standin/pfd.spice
.include standin/cp.spice
.include standin/lpf.spice
.include standin/qvco.spice
.include standin/div2_cml.spice
.include standin/div16_tspc.spice
.include standin/cml2cmos.spice
.include standin/iqsense.spice

.param supply=1.8

* The preset is where band 8 of the stand-in's table gives 2.5 GHz, so the run starts as a
* pure phase step. The release puts the first divider edge about 600 ps after a reference edge.
.param vtune_preset=0.557
.param t_release=1.9n

* supply
vdd vdd 0 {supply}
vss vss 0 0

* reference through 50 Ohm
vref ref_source 0 pulse(0 {supply} 1n 100p 100p 6.3n 12.8n)
rref ref_source ref 50

* codes: band 8, trim 16, pump code 3
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {supply}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {supply}
vicode0 icode0 0 {supply}
vicode1 icode1 0 {supply}
vicode2 icode2 0 0

* sequencing
ven en 0 {supply}
vvco_en vco_en 0 {supply}
vcp_en cp_en 0 {supply}
vsense_en sense_en 0 0
vvpre vpre 0 0
vvpsel vpsel 0 0
vdiv_rst div_rst 0 pwl 0 {supply} {t_release} {supply} {t_release+20p} 0
vpfd_rst pfd_rst 0 pwl 0 {supply} {t_release} {supply} {t_release+20p} 0

xpll ref en vco_en cp_en sense_en div_rst pfd_rst vpre vpsel b0 b1 b2 b3 t0 t1 t2 t3 t4
+ icode0 icode1 icode2 clk_ip clk_in clk_qp clk_qn fdiv win iq_cmp fdiv_logic ref_late vtune vdd vss pll

* phase loads
cload_ip clk_ip 0 100f
cload_in clk_in 0 100f
cload_qp clk_qp 0 100f
cload_qn clk_qn 0 100f

.ic v(xpll.vcp)={vtune_preset} v(vtune)={vtune_preset}
.tran 2p 2.5u 0 4p

.control
pre_osdi ../build/model/wq_bias.osdi
pre_osdi ../build/model/wq_gate.osdi
pre_osdi ../build/model/wq_latch.osdi
pre_osdi ../build/model/wq_pump.osdi
pre_osdi ../build/model/wq_qvco.osdi
pre_osdi ../build/model/wq_switch.osdi
set num_threads=1
save ref fdiv vtune clk_ip win
run
rusage time
print length(time)
* wrdata's default 8 digits repeat time points at microseconds
set numdgt=14
set wr_singlescale
set wr_vecnames
wrdata ../build/model/loop_behavioural.txt ref fdiv vtune clk_ip
.endc

.end
