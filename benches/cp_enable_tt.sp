* wolquad charge pump: charge into a held vcp, cycle by cycle, after en rises, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vbiasen biasen 0 {vdd}
xbias biasen nb pb ipump vcas vb0 vb1 vb2 vmid vend vddb 0 bias
vicode0 icode0 0 0
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0
ven en 0 pwl(0 0 20.0n 0 20.1n {vdd})
vpre vpre 0 0
vpsel vpsel 0 0
* fdiv 500 ps late: each cycle should move +150 fC (300 uA x 0.5 ns) into vcp
vref refs 0 pulse(0 {vdd} 2n 30p 30p 6.37n 12.8n)
vdiv divs 0 pulse(0 {vdd} 2.5n 30p 30p 6.37n 12.8n)
rref refs ref 50
rdiv divs fdiv 50
vrst rst 0 pwl(0 {vdd} 20.0n {vdd} 20.1n 0)
xpfd ref fdiv rst up upb dn dnb 0 rst_div ref_late vdd 0 pfd
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd 0 cp
vcp vcp 0 0.61
.option num_threads=1
.control
set num_threads=1
save i(vcp) v(xcp.gpbase)
tran 5p 160n 0 10p
let k = 0
while k < 10
  let t0 = 20.8n + k*12.8n
  let t1 = t0 + 12.8n
  let q = 1
  meas tran q integ i(vcp) from=$&t0 to=$&t1
  if q = 1
    echo cycle $&k measurement failed
  end
  let qf = -q*1e15
  echo cycle $&k charge_fc $&qf
  let k = k + 1
end
let qs = 1
meas tran qs integ i(vcp) from=148.8n to=160n
let qsf = -qs*1e15
echo last charge_fc $&qsf
meas tran g1 find v(xcp.gpbase) at=20n
meas tran g2 find v(xcp.gpbase) at=25n
meas tran g3 find v(xcp.gpbase) at=40n
meas tran g4 find v(xcp.gpbase) at=90n
meas tran g5 find v(xcp.gpbase) at=150n
.endc
.end
