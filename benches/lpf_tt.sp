* wolquad loop filter: impedance, preset and standby droop, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/lpf.spice
.include ../spice/cp.spice
.include ../spice/pfd.spice

* filter alone, driven by a 1 A ac current into vcp
vdd vdd 0 {vdd}
vnopre nopre 0 0
iac 0 acp dc 0 ac 1
xlpfa acp actune nopre vdd 0 lpf
* stand-in for the varactors on vtune
xcvara actune 0 sky130_fd_pr__cap_mim_m3_1 W=18.56 L=18.56
* keeps the dc level of the ac copy defined
rdc acp vmid 1e12

* pump and filter for preset and droop; bias from ideal units
iipump vdd ipump 20u
xipump ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
inb vdd nb 20u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
vmid vmid 0 {0.85*vdd/1.8}
vend vend 0 {0.4*vdd/1.8}
vicode0 icode0 0 {vdd}
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0
ven en 0 0
vrst rst 0 {vdd}
vref ref 0 0
vdiv fdiv 0 0
.param tpre=1n tsel=100n tend=200n
vpre vpre 0 pulse(0 {vdd} {tpre} 30p 30p {tend-tpre} 1)
vpsel vpsel 0 pulse(0 {vdd} {tsel} 30p 30p 1 1)
xpfd ref fdiv rst up upb dn dnb 0 rst_div ref_late vdd 0 pfd
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd 0 cp
xlpf vcp vtune vpre vdd 0 lpf
xcvar vtune 0 sky130_fd_pr__cap_mim_m3_1 W=18.56 L=18.56
.param vstart=0
.ic v(vcp)={vstart} v(xlpf.nz)={vstart} v(vtune)={vstart}

.option num_threads=1
.control
set num_threads=1

* impedance from vcp current to vtune
ac dec 50 10k 1g
meas ac z100k find vm(actune) at=100k
meas ac z1m find vm(actune) at=1meg
meas ac z10m find vm(actune) at=10meg
echo "impedance to vtune (Ohm): 100 kHz $&z100k  1 MHz $&z1m  10 MHz $&z10m"

* zero and second pole from the phase bump of Z at vcp, third pole from vtune/vcp at -45 deg
let phz = 180/pi*cph(v(acp))
let dphz = deriv(phz)
meas ac fmid when dphz=0
meas ac phmax find phz at=$&fmid
let tanp = tan((phmax+90)*pi/180)
let ratio = tanp + sqrt(tanp*tanp+1)
let fzero = fmid/ratio
let fpole2 = fmid*ratio
let ph3 = 180/pi*(cph(v(actune))-cph(v(acp)))
meas ac fpole3 when ph3=-45
echo "zero $&fzero Hz, second pole $&fpole2 Hz, third pole $&fpole3 Hz"

* preset from 0 V to vmid, then to vend
tran 50p 200n 0 100p
let errm = abs(v(vcp)-v(vmid))
let errmz = abs(v(xlpf.nz)-v(vmid))
let erre = abs(v(vcp)-v(vend))
let errez = abs(v(xlpf.nz)-v(vend))
meas tran tmid when errm=5m fall=last from=1n to=99.9n
meas tran tmidc1 when errmz=5m fall=last from=1n to=99.9n
meas tran tvend when erre=5m fall=last from=100n to=199.9n
meas tran tvendc1 when errez=5m fall=last from=100n to=199.9n
let cycmid = (tmidc1-1n)/12.8n
let cycend = (tvendc1-100n)/12.8n
echo "preset to 5 mV, vcp and C1 (ns): vmid $&tmid $&tmidc1  vend $&tvend $&tvendc1"
echo "preset in reference cycles (C1): from 0 V to vmid $&cycmid, vmid to vend $&cycend"

* standby droop: pump off, detector held in reset, 100 us
alterparam tpre=1
alterparam tsel=1
alterparam tend=2
foreach v 0.4 0.85 1.3
  alterparam vstart=$v
  reset
  tran 10n 100u 0 200n
  meas tran v1 find v(vcp) at=1u
  meas tran v2 find v(vcp) at=100u
  let droop = 1000*(v2-v1)
  echo "standby droop over 99 us from vcp = $v V: $&droop mV"
end
.endc
.end
