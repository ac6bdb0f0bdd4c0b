wolquad iqsense: comparator decision against I/Q phase at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/iqsense.spice
.option num_threads=1
.option method=trap

* Q lags I by 90 deg + d
.param d=0 ven=1
.param per=400p tedge=30p tref=12.8n
.param tq={per/4 + d*per/360}

vdd vdd 0 {vdd}
ven en 0 {ven*vdd}

* four phases with 30 ps edges through 50 Ohm, each with its lane load
vip ip_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {per/2-tedge} {per})
vin in_s 0 pulse(0 {vdd} {per/2} {tedge} {tedge} {per/2-tedge} {per})
vqp qp_s 0 pulse(0 {vdd} {tq} {tedge} {tedge} {per/2-tedge} {per})
vqn qn_s 0 pulse(0 {vdd} {tq+per/2} {tedge} {tedge} {per/2-tedge} {per})
rip ip_s ip 50
rin in_s in 50
rqp qp_s qp 50
rqn qn_s qn 50
cload_ip ip 0 100f
cload_in in 0 100f
cload_qp qp 0 100f
cload_qn qn 0 100f

* reference clock
vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rclk clk_s clk 50

xsense ip in qp qn clk en cmp vdd 0 iqsense

.save v(cmp) v(xsense.sa) v(xsense.sb) i(vdd)

.control
set num_threads=1
let tstop = 200n
let tlast = tstop - 12.8n
let dlist = vector(4)
let diff = vector(4)
let k = 0
foreach dd -3 -1 1 3
  alterparam d = $dd
  reset
  tran 20p $&tstop 0 10p
  meas tran cmp_end avg v(cmp) from=$&tlast to=$&tstop
  meas tran sa_avg avg v(xsense.sa) from=$&tlast to=$&tstop
  meas tran sb_avg avg v(xsense.sb) from=$&tlast to=$&tstop
  let sb_sa = sb_avg - sa_avg
  meas tran iavg avg i(vdd) from=$&tlast to=$&tstop
  let dlist[k] = $dd
  let diff[k] = sb_sa
  let mv = sb_sa/1m
  let ua = -iavg/1u
  echo "d $dd deg: cmp $&cmp_end V, sb - sa $&mv mV, supply $&ua uA"
  let k = k + 1
end
* zero of the filtered difference, between d = -1 and +1
let dzero = -1 - 2*diff[1]/(diff[2] - diff[1])
let slope = (diff[3] - diff[0])/6/1m
echo "filtered difference: $&slope mV/deg, zero at d = $&dzero deg"

* disabled with the phases running
alterparam d = 0
alterparam ven = 0
reset
tran 10p 80n 0 10p
meas tran ioff avg i(vdd) from=60n to=80n
meas tran cmpoff avg v(cmp) from=60n to=80n
let ioff_na = -ioff/1n
echo "en low: sensor supply $&ioff_na nA, cmp $&cmpoff V"
quit
.endc
.end
