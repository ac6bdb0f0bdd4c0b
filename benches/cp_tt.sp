* wolquad charge pump: charge per cycle, currents and compliance, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/pfd.spice
.include ../spice/cp.spice

* the detector and the driven pump on vdd, the bias units and the held pump on their own supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdds vdds 0 {vdd}

* bias from ideal 20 uA units
iipump vddb ipump 20u
xipump ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
inb vddb nb 20u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
vmid vmid 0 {0.85*vdd/1.8}
vend vend 0 {0.4*vdd/1.8}
vicode0 icode0 0 {vdd}
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0
ven en 0 {vdd}
vpre vpre 0 0
vpsel vpsel 0 0

* detector-driven pump into a held vcp; clocks through 50 Ohm with 30 ps edges
.param toff=0 vc=0.85
vref refs 0 pulse(0 {vdd} 2n 30p 30p 6.37n 12.8n)
vdiv divs 0 pulse(0 {vdd} {2n+toff} 30p 30p 6.37n 12.8n)
rref refs ref 50
rdiv divs fdiv 50
vrst rst 0 0
xpfd ref fdiv rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd 0 cp
vcp vcp 0 {vc}

* second pump with its switches held by static levels, for the current against vcp
.param upon=1 dnon=0
vsup sup 0 {vdd*upon}
vsupb supb 0 {vdd*(1-upon)}
vsdn sdn 0 {vdd*dnon}
vsdnb sdnb 0 {vdd*(1-dnon)}
xcps sup supb sdn sdnb en icode0 icode1 icode2 vpre vpsel vmid vend vcps nb ipump vdds 0 cp
vcps vcps 0 0.85

.option num_threads=1
.control
set num_threads=1

* charge into vcp over one reference cycle that holds one pulse pair (13.2 ns to 26 ns)
* fdiv later than ref is positive; Iup and Idn come from the 500 ps offsets
echo "vcp  q0_fC  iup_uA  idn_uA  mismatch_%  supply_uA"
foreach v 0.4 0.85 1.3
  alterparam vc=$v
  alterparam toff=0
  reset
  tran 5p 26.2n 0 10p
  meas tran q integ i(vcp) from=13.2n to=26n
  meas tran isup avg i(vdd) from=13.2n to=26n
  set qzero = "$&q"
  set isupply = "$&isup"
  alterparam toff=500p
  reset
  tran 5p 26.2n 0 10p
  meas tran q integ i(vcp) from=13.2n to=26n
  set qlate = "$&q"
  alterparam toff=-500p
  reset
  tran 5p 26.2n 0 10p
  meas tran q integ i(vcp) from=13.2n to=26n
  set qearly = "$&q"
  let q0fc = $qzero*1e15
  let iup = ( $qlate - $qzero )/500p*1e6
  let idn = ( $qzero - $qearly )/500p*1e6
  let mism = 200*(iup-idn)/(iup+idn)
  let isupu = -$isupply*1e6
  echo "$v  $&q0fc  $&iup  $&idn  $&mism  $&isupu"
end

* dead zone in charge: gain for +-20 ps at vcp = 0.85 V
alterparam vc=0.85
alterparam toff=20p
reset
tran 5p 26.2n 0 10p
meas tran q integ i(vcp) from=13.2n to=26n
set qlate = "$&q"
alterparam toff=-20p
reset
tran 5p 26.2n 0 10p
meas tran q integ i(vcp) from=13.2n to=26n
set qearly = "$&q"
let gain = ( $qlate - $qearly )/40p*1e6
echo "charge gain between -20 and +20 ps: $&gain uA"

* static current against vcp, both directions (the held pump)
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
print iupdc idndc mismdc
meas dc mmax max mismdc
meas dc mmin min mismdc
meas dc iupmin min iupdc
meas dc iupmax max iupdc
meas dc idnmin min idndc
meas dc idnmax max idndc
echo "static mismatch over 0.4 to 1.3 V: $&mmin to $&mmax %"
echo "up $&iupmin to $&iupmax uA, dn $&idnmin to $&idnmax uA"
.endc
.end
