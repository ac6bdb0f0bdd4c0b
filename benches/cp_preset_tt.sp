* wolquad pump preset: vcp and C1 driven to vmid or vend through the filter, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias.spice
.include ../spice/cp.spice
.include ../spice/lpf.spice
.include ../spice/coil.spice
.include ../spice/qvco_core.spice
.include ../spice/qvco_array.spice
.include ../spice/qvco.spice

vdd vdd 0 {vdd}

* bias block
xbias vdd nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd 0 bias

* pump off with its switches idle, as during the band search
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 0
vicode0 icode0 0 0
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0

* vpre rises at 5 ns through 50 Ohm with a 50 ps edge
.param v0=0.4 psel=0
vpres vpres 0 pwl(0 0 5n 0 5.05n {vdd})
rpre vpres vpre 50
vpsel vpsel 0 {vdd*psel}
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vdd 0 cp
xlpf vcp vtune vpre vdd 0 lpf

* the oscillator off, its varactors on vtune
vcode code 0 0
xvco ip in qp qn vtune code code code code code code code code code 0 0 nb vcas vb0 vb1 vb2 vdd 0 qvco

.ic v(vcp)={v0} v(xlpf.nz)={v0} v(vtune)={v0}

.option num_threads=1 rshunt=1e12
.control
set num_threads=1
set worst = 0
echo "| start (V) | target | settle vcp (ns) | settle C1 (ns) | vcp-target at 199 ns (mV) |"
foreach case 1 2 3
  if $case = 1
    alterparam v0=0.4
    alterparam psel=0
    set target = vmid
    set start = 0.4
  end
  if $case = 2
    alterparam v0=1.3
    alterparam psel=0
    set target = vmid
    set start = 1.3
  end
  if $case = 3
    alterparam v0=1.3
    alterparam psel=1
    set target = vend
    set start = 1.3
  end
  reset
  tran 10p 200n 0 20p
  let errvcp = abs(v(vcp)-v($target))
  let errc1 = abs(v(xlpf.nz)-v($target))
  meas tran tvcp when errvcp=0.01 fall=last
  meas tran tc1 when errc1=0.01 fall=last
  meas tran errend find errvcp at=199n
  let tsv = (tvcp-5.05n)*1e9
  let tsc = (tc1-5.05n)*1e9
  let offset = errend*1e3
  echo "| $start | $target | $&tsv | $&tsc | $&offset |"
  if tsv > $worst
    set worst = "$&tsv"
  end
  if tsc > $worst
    set worst = "$&tsc"
  end
end
echo "preset_settle_max_ns = $worst"
.endc
.end
