* wolquad C1 droop in standby: pump off, preset off, leakage out of the held control voltage, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias.spice
.include ../spice/cp.spice
.include ../spice/lpf.spice
.include ../spice/coil.spice
.include ../spice/qvco_core.spice
.include ../spice/qvco_array.spice
.include ../spice/qvco.spice

* the pump on its own supply, so its standby current can be read
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}

* bias stays on in standby
xbias vdd nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd 0 bias

* pump disabled, detector held in reset (up and dn low), preset off
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 0
vicode0 icode0 0 0
vicode1 icode1 0 {vdd}
vicode2 icode2 0 0
vpre vpre 0 0
vpsel vpsel 0 0
xcp up upb dn dnb en icode0 icode1 icode2 vpre vpsel vmid vend vcp nb ipump vddcp 0 cp
xlpf vcp vtune vpre vdd 0 lpf

* the oscillator off, its varactors on vtune
vcode code 0 0
xvco ip in qp qn vtune code code code code code code code code code 0 0 nb vcas vb0 vb1 vb2 vdd 0 qvco

* the held voltage, forced here so the leakage shows as this source's current
.param vhold=0.85
vhold vcp 0 dc {vhold} ac 1

.option num_threads=1
.control
set num_threads=1
set worst = 0
echo "| vcp (V) | leakage out of C1 (pA) | C on vcp (pF) | droop (mV/ms) | time to 10 mV (us) | pump supply (uA) |"
foreach v 0.4 0.85 1.3
  alterparam vhold=$v
  reset
  op
  let leak = i(vhold)
  let isup = -i(vddcp)*1e6
  set leak = "$&leak"
  set isup = "$&isup"
  ac lin 1 1k 1k
  let cap = abs(imag(i(vhold)))/(2*pi*1e3)
  let cpf = cap*1e12
  let droop = ($leak)/cap*1e3*1e-3
  let hold = 0.01*cap/abs($leak)*1e6
  let leakpa = ($leak)*1e12
  echo "| $v | $&leakpa | $&cpf | $&droop | $&hold | $isup |"
  let rate = abs(droop)
  if rate > $worst
    set worst = "$&rate"
  end
end
echo "droop_max_mv_per_ms = $worst"
.endc
.end
