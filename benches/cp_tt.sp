* wolquad charge pump: up and down current over vcp, charge per cycle, power, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice

* the detector and the driven pump on vdd, the bias and the held pump on their own supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdds vdds 0 {vdd}

* bias block, loaded by both pumps
vbiasen biasen 0 {vdd}
xbias biasen nb pb ipump vcas vb0 vb1 vb2 vmid vend vddb 0 bias

* icode 2 (300 uA), preset off
vicode0 icode0 0 0
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0
ven en 0 {vdd}
vpre vpre 0 0
vpsel vpsel 0 0

* detector-driven pump into a held vcp, clocks through 50 Ohm with 30 ps edges
.param toff=0 vc=0.85
vref refs 0 pulse(0 {vdd} 2n 30p 30p 6.37n 12.8n)
vdiv divs 0 pulse(0 {vdd} {2n+toff} 30p 30p 6.37n 12.8n)
rref refs ref 50
rdiv divs fdiv 50

* detector reset held from the operating point and released on the falling reference edge,
* half a period before the pair at 14.8 ns, as the logic releases pfd_rst
vrst rsts 0 pwl(0 {vdd} 8.4n {vdd} 8.43n 0)
rrst rsts rst 50
xpfd ref fdiv rst up upb dn dnb 0 rst_div ref_late vdd 0 pfd
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd 0 cp
vcp vcp 0 {vc}

* second pump with its switches held, for the static current against vcp
.param upon=1 dnon=0
vsup sup 0 {vdd*upon}
vsupb supb 0 {vdd*(1-upon)}
vsdn sdn 0 {vdd*dnon}
vsdnb sdnb 0 {vdd*(1-dnon)}
xcps sup supb sdn sdnb en icode0 icode1 icode2 vpre vpsel vmid vend vcps nb ipump vdds 0 cp
vcps vcps 0 0.85

.option num_threads=1 rshunt=1e12
.control
set num_threads=1
set worst = 0
set qworst = 0

* charge into vcp over the cycle of the third pulse pair (26 to 38.8 ns), fdiv late positive
* the first pair after the reset's release (14.8 ns) is not used, so the cycle starts from a settled detector
* up and down currents come from the charge at +500 ps and -500 ps against 0 ps
echo "| vcp (V) | q0 (fC) | up (uA) | dn (uA) | mismatch (%) | vdum-vcp (mV) | supply (mW) |"
foreach v 0.4 0.6 0.85 1.1 1.3
  alterparam vc=$v
  alterparam toff=0
  reset
  tran 5p 39n 0 10p
  meas tran q integ i(vcp) from=26n to=38.8n
  meas tran isup avg i(vdd) from=26n to=38.8n
  meas tran vsup avg v(vdd) from=26n to=38.8n
  meas tran voff avg v(xcp.vdum) from=26n to=38.8n
  let offset = (voff-$v)*1e3
  let pmw = -isup*vsup*1e3
  set q0 = "$&q"
  set offset = "$&offset"
  set pmw = "$&pmw"
  alterparam toff=500p
  reset
  tran 5p 39n 0 10p
  meas tran q integ i(vcp) from=26n to=38.8n
  set qlate = "$&q"
  alterparam toff=-500p
  reset
  tran 5p 39n 0 10p
  meas tran q integ i(vcp) from=26n to=38.8n
  let iup = (($qlate) - ($q0))/500p*1e6
  let idn = (($q0) - q)/500p*1e6
  let mism = 200*(iup-idn)/(iup+idn)
  let q0fc = ($q0)*1e15
  echo "| $v | $&q0fc | $&iup | $&idn | $&mism | $offset | $pmw |"
  if iup <= 0 | idn <= 0
    echo "Error: a pump current is not positive, the run started from a false state"
  end
  let absm = abs(mism)
  let absq = abs(q0fc)
  if absm > $worst
    set worst = "$&absm"
  end
  if absq > $qworst
    set qworst = "$&absq"
  end
  if $v = 0.85
    set ptyp = $pmw
  end
end
echo "mismatch_max_pct = $worst"
echo "charge_aligned_max_fc = $qworst"
echo "pump_pfd_power_mw = $ptyp"

* charge gain for +-20 ps at vcp = 0.85 V, which shows any dead zone
alterparam vc=0.85
alterparam toff=20p
reset
tran 5p 39n 0 10p
meas tran q integ i(vcp) from=26n to=38.8n
set qlate = "$&q"
alterparam toff=-20p
reset
tran 5p 39n 0 10p
meas tran q integ i(vcp) from=26n to=38.8n
let gain = (($qlate) - q)/40p*1e6
echo "charge_gain_ua = $&gain"

* static current against vcp, both directions, on the held pump
alterparam upon=1
alterparam dnon=0
reset
dc vcps 0.4 1.3 0.05
let iupdc = i(vcps)*1e6
set upplot = $curplot
alterparam upon=0
alterparam dnon=1
reset
dc vcps 0.4 1.3 0.05
let iupdc = {$upplot}.iupdc
let idndc = -i(vcps)*1e6
let mismdc = 200*(iupdc-idndc)/(iupdc+idndc)
meas dc mmax max mismdc
meas dc mmin min mismdc
meas dc iupmin min iupdc
meas dc idnmin min idndc
if iupmin <= 0 | idnmin <= 0
  echo "Error: a static current is not positive, the sweep started from a false state"
end
echo "static_mismatch_min_pct = $&mmin"
echo "static_mismatch_max_pct = $&mmax"
echo "static_up_min_ua = $&iupmin"
echo "static_dn_min_ua = $&idnmin"
.endc
.end
