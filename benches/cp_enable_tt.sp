* wolquad charge pump: charge into a held vcp in each cycle after the detector's release, pump enabled lead cycles before, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice

* vcp held at the corner's lock vtune
.param vlock=0.64
.param lead=16
* fdiv late against ref_late, the reference that the up flop sees after the detector's replica
.param tlate=1.209n
.param en0=0

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vbiasen biasen 0 {vdd}
xbias biasen nb pb ipump vcas vb0 vb1 vb2 vmid vend vddb 0 bias

* icode 2 (300 uA), preset off
vicode0 icode0 0 0
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0
vpre vpre 0 0
vpsel vpsel 0 0

* en on a falling reference edge, pfd_rst falls lead cycles later on another, both from the logic
* through 50 Ohm with 100 ps edges; en0 = 1 holds en high from the start instead
.param tcycle=12.8n ten=21.2n trel={ten+lead*tcycle}
.csparam tcycle={tcycle} ten={ten} lead={lead} vhalf={vdd/2}
vens ens 0 pwl(0 {vdd*en0} {ten} {vdd*en0} {ten+100p} {vdd})
ren ens en 50
vrsts rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
rrst rsts rst 50

* fdiv 500 ps after ref_late: 150 fC a cycle into vcp at 300 uA once the pump has settled
vref refs 0 pulse(0 {vdd} 2n 30p 30p 6.37n {tcycle})
vdiv divs 0 pulse(0 {vdd} {2n+tlate} 30p 30p 6.37n {tcycle})
rref refs ref 50
rdiv divs fdiv 50
xpfd ref fdiv rst up upb dn dnb 0 rst_div ref_late vdd 0 pfd
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd 0 cp
vcp vcp 0 {vlock}

.option num_threads=1 rshunt=1e12
.control
set num_threads=1
save i(vcp) v(xcp.gpbase) v(xcp.vbpf) v(xcp.vdum) v(vend) v(vmid) v(ref_late) v(fdiv)
let trel = ten + lead*tcycle
let tstop = trel + 20*tcycle + 1n
* ss_hot stops on 'timestep too small' at the reference's fall at 482 ns with a 10 ps
* ceiling, so the ceiling is 5 ps
tran 5p $&tstop 0 5p

* charge in cycles 1 to 10 after release and in cycle 20, each from a falling reference edge
let k = 1
while k <= 20
  if k <= 10 | k = 20
    let t0 = trel + (k-1)*tcycle
    let t1 = t0 + tcycle
    let q = 1
    meas tran q integ i(vcp) from=$&t0 to=$&t1
    if q = 1
      echo "Error: charge of cycle $&k not measured"
    end
    let qfc = q*1e15
    echo "charge_fc_$&k = $&qfc"
  end
  let k = k + 1
end

* fdiv against ref_late in the first cycle
meas tran t_late when v(ref_late)=$&vhalf rise=1 td=$&trel
meas tran t_fdiv when v(fdiv)=$&vhalf rise=1 td=$&trel
let late_ps = (t_fdiv - t_late)*1e12
echo "detector_late_ps = $&late_ps"

* the legs' gate at release and a cycle later
let tg0 = trel
let tg1 = trel + tcycle
let tg10 = trel + 10*tcycle
meas tran gate_release_v find v(xcp.gpbase) at=$&tg0
meas tran bias_release_v find v(xcp.vbpf) at=$&tg0
meas tran gate_cycle1_v find v(xcp.gpbase) at=$&tg1
meas tran gate_end_v find v(xcp.gpbase) at=$&tstop
meas tran vdum_release_v find v(xcp.vdum) at=$&tg0
meas tran vdum_cycle10_v find v(xcp.vdum) at=$&tg10
meas tran vdum_end_v find v(xcp.vdum) at=$&tstop
meas tran vend_v find v(vend) at=$&tg0
meas tran vmid_v find v(vmid) at=$&tg0
.endc
.end
