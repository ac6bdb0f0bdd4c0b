* wolquad phase-frequency detector: pulse widths, dead zone and reset, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/div2_cml.spice
.include ../spice/div16_tspc.spice

vdd vdd 0 {vdd}

* clocks through 50 Ohm with 30 ps edges, ref edges at 2 ns + k * 12.8 ns
.param tdiv=2n rsth=0 rstw=1n
vref refs 0 pulse(0 {vdd} 2n 30p 30p 6.37n 12.8n)
vdiv divs 0 pulse(0 {vdd} {tdiv} 30p 30p 6.37n 12.8n)
rref refs ref 50
rdiv divs fdiv 50
vrst rst 0 pulse(0 {vdd*rsth} 0 30p 30p {rstw} 1)
xpfd ref fdiv rst up upb dn dnb rst_logic rst_div ref_late vdd 0 pfd

* The logic's div_rst from a kit flop's output (about 2 kOhm, 150 ps edge) and its route,
* launched 0.75 ns after the falling reference edge at 8.4 ns, so rst_div rises on the ref
* edge at 2 ns and falls on the one at 14.8 ns.
vrst_logic srst_logic 0 pwl(0 {vdd} 9.075n {vdd} 9.225n 0)
rrst_logic srst_logic rst_logic 2k
crst_logic rst_logic 0 10f
* as the reference edges before the run would have left the flop
.ic v(xpfd.ty)={vdd} v(xpfd.tq)=0

* loads: both dividers on rst_div, idle with their inputs at the tank's common mode, and the
* logic's input on ref_late
xdiv2 vdd vdd vdd vdd vdd rst_div nb d2 vdd 0 div2_cml
xdiv16 d2 rst_div out win out_logic vdd 0 div16_tspc
clogic_late ref_late 0 5f
clogic_out out_logic 0 5f
clogic_win win 0 5f

* load: the pump, running at 400 uA into a held vcp
iipump vdd ipump 20u
xipump ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
inb vdd nb 20u
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
vmid vmid 0 0.85
vend vend 0 0.4
vicode0 icode0 0 {vdd}
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0
ven en 0 {vdd}
vpre vpre 0 0
vpsel vpsel 0 0
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd 0 cp
vcp vcp 0 0.85

.option num_threads=1
.control
set num_threads=1

* A failed meas keeps its old value, so each result is preset to one that no run gives and
* checked, and the last line counts the failures.
set failed = 0

* release replica: ref to ref_late, the up flop's clock; retiming: ref to the release
tran 5p 16n 0 10p
let treplica = -1
meas tran treplica trig v(ref) val=0.9 rise=1 targ v(ref_late) val=0.9 rise=1
let tretime = -1
meas tran tretime trig v(ref) val=0.9 rise=2 targ v(rst_div) val=0.9 fall=1
if treplica < 0 | tretime < 0 | tretime > 1n
  set failed = 1
end
let replica_ps = treplica*1e12
let retime_ps = tretime*1e12
echo "replica delay, ref to ref_late: $&replica_ps ps"
echo "retiming delay, ref to falling rst_div: $&retime_ps ps"
* kept as a variable, because each tran opens a new plot without the vector
set treplica = $&treplica

* pulse widths against phase offset at the flops (fdiv later than ref_late is positive)
echo "offset  up_ps  dn_ps  up-dn_ps"
foreach t -100e-12 -20e-12 0 20e-12 100e-12
  let td = 2e-9 + $treplica + ($t)
  alterparam tdiv = $&td
  reset
  tran 5p 30n 14n 10p
  let wup = -1
  let wdn = -1
  meas tran wup trig v(up) val=0.9 rise=1 targ v(up) val=0.9 fall=1
  meas tran wdn trig v(dn) val=0.9 rise=1 targ v(dn) val=0.9 fall=1
  if wup < 0 | wdn < 0
    let count = $failed + 1
    set failed = $&count
  end
  let wupps = wup*1e12
  let wdnps = wdn*1e12
  let diffps = wupps-wdnps
  echo "$t  $&wupps  $&wdnps  $&diffps"
end

* reset path and output pairs at zero offset
let td = 2e-9 + $treplica
alterparam tdiv = $&td
reset
tran 5p 30n 14n 10p
let tdelay = -1
let tupr = -1
let tupbf = -1
let tdnr = -1
let tdnbf = -1
meas tran tdelay trig v(xpfd.both) val=0.9 fall=1 targ v(xpfd.clr) val=0.9 rise=1
meas tran tupr when v(up)=0.9 rise=1
meas tran tupbf when v(upb)=0.9 fall=1
meas tran tdnr when v(dn)=0.9 rise=1
meas tran tdnbf when v(dnb)=0.9 fall=1
if tdelay < 0 | tupr < 0 | tupbf < 0 | tdnr < 0 | tdnbf < 0
  let count = $failed + 1
  set failed = $&count
end
let delayps = tdelay*1e12
let skewup = (tupbf-tupr)*1e12
let skewdn = (tdnbf-tdnr)*1e12
let skewud = (tupr-tdnr)*1e12
echo "reset delay, nand(up,dn) to clear: $&delayps ps"
echo "pair skew at vdd/2 (ps): upb after up $&skewup, dnb after dn $&skewdn, up after dn $&skewud"

* rst held through ref edges with fdiv idle, released, then fdiv 0.2 ns ahead of the ref_late
* edge that follows the ref edge at 53.2 ns
* first with the release while ref is low (48 ns), then while ref is high (42 ns)
foreach w 48n 42n
  let td = 53e-9 + $treplica
  alterparam tdiv = $&td
  alterparam rsth=1
  alterparam rstw=$w
  reset
  tran 5p 62n 0 10p
  let upheld = 10
  let wup = -1
  let wdn = -1
  let upend = 10
  meas tran upheld max v(up) from=1n to=$w
  meas tran wup trig v(up) val=0.9 rise=1 from=$w targ v(up) val=0.9 fall=1 from=$w
  meas tran wdn trig v(dn) val=0.9 rise=1 from=$w targ v(dn) val=0.9 fall=1 from=$w
  meas tran upend find v(up) at=61n
  if upheld > 5 | wup < 0 | wdn < 0 | upend > 5
    let count = $failed + 1
    set failed = $&count
  end
  let wupps = wup*1e12
  let wdnps = wdn*1e12
  echo "rst released at $w: up max while held $&upheld V, then up $&wupps ps, dn $&wdnps ps, up at 61 ns $&upend V"
end
echo "failed runs or meas: $failed"
.endc
.end
