Dividers at the corner: ratio, release latency and error over eight phases, input sensitivity and frequency range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/bias.spice
.include spice/div2_cml.spice
.include spice/div16_tspc.spice
.include spice/pfd.spice
.include spice/cp.spice
.option num_threads=1
.csparam vddv={vdd}

* The amplitude is peak, single-ended at each tank node, so 0.15 V is 0.3 V peak
* differential: about 0.7 of the smallest QVCO swing at ss, -40 C (bench vco, band 0 at 0.4 V).
.param fin=2.5e9 amp=0.15 trel=8n

* tank stand-in: quadrature sine at the vdd common mode, I leading Q, behind 50 Ohm
vip sip 0 sin({vdd} {amp} {fin} 0 0 0)
vin sin 0 sin({vdd} {amp} {fin} 0 0 180)
vqp sqp 0 sin({vdd} {amp} {fin} 0 0 -90)
vqn sqn 0 sin({vdd} {amp} {fin} 0 0 90)
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* separate supplies so that each divider's current can be read
vdd2 vdd2 0 {vdd}
vdd16 vdd16 0 {vdd}
vddb vddb 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* the bias block, as in the loop
ven sen 0 {vdd}
ren sen en 50
xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vddb vss bias

* release with a 30 ps edge behind 50 Ohm, late enough for the bias to settle
vrst srst 0 pwl(0 {vdd} {trel} {vdd} {trel+30p} 0)
rrst srst rst 50

xdiv2 ip in qp qn en rst nb d2 vdd2 vss div2_cml
xdiv16 d2 rst out win vdd16 vss div16_tspc

* The logic releases rst on a reference edge, so ref rises with its 50 % point on rst's and
* runs at fin/32. The detector and pump start half a reference period later, as in the logic.
vref sref 0 pulse(0 {vdd} {trel-10p} 50p 50p {16/fin-50p} {32/fin})
rref sref ref 50
vprst sprst 0 pwl(0 {vdd} {trel+16/fin} {vdd} {trel+16/fin+50p} 0)
rprst sprst prst 50
xpfd ref out prst up upb dn dnb vddp vss pfd

* pump at icode 2 on the bench's bias, vcp held at mid range
vpre vpre 0 0
vpsel vpsel 0 0
vcp vcp 0 0.85
xcp up upb dn dnb en vss en vss vpre vpsel vmid vend vcp nb ipump vddp vss cp

* loads: the logic's inputs
clogic_out out 0 5f
clogic_win win 0 5f

.control
set num_threads=1
let tvco = 1/2.5e9

* Each run releases at trel and lasts two output periods past the first edge. A run
* divides when d2 runs at fin/2 over 20 of its periods, and the first two out edges
* come 32 input periods apart, the first within 3 ns of 32 periods after release.
* The tolerances are well under one lost input period (0.05 in ratio_d2, 1 in
* ratio_out), because the divider's delay still settles after release, which makes
* the ratios read up to 0.05 % low at ss, -40 C.
* A failed meas keeps its old value, so every result is preset to -1.

* nominal run: ratio, window and current
let tstop = 8n + 64*tvco + 5n
tran 5p $&tstop 0 8p
let trst = -1
let tout1 = -1
let tout2 = -1
let td2a = -1
let td2b = -1
meas tran trst when v(rst)=v(half) fall=1
meas tran tout1 when v(out)=v(half) rise=1 td=$&trst
meas tran tout2 when v(out)=v(half) rise=2 td=$&trst
meas tran td2a when v(d2)=v(half) rise=3 td=$&trst
meas tran td2b when v(d2)=v(half) rise=23 td=$&trst
let ratio_d2 = (td2b-td2a)/tvco/20
let ratio_out = (tout2-tout1)/tvco
let twin = tout1+2n
let twinr = -1
let twinf = -1
meas tran twinr when v(win)=v(half) rise=1 td=$&twin
meas tran twinf when v(win)=v(half) fall=1 td=$&twinr
let win_rise_ns = (twinr-tout2)/1e-9
let win_fall_ns = (twinf-tout2)/1e-9
* preset to a positive current, so a failed meas prints a negative power
let i2 = 1
let i16 = 1
meas tran i2 avg i(vdd2) from=$&tout1 to=$&tout2
meas tran i16 avg i(vdd16) from=$&tout1 to=$&tout2
let p_div2_mw = -i2*vddv*1e3
let p_div16_mw = -i16*vddv*1e3
echo "ratio_d2 = $&ratio_d2"
echo "ratio_out = $&ratio_out"
echo "win_rise_ns = $&win_rise_ns (from the out rising edge)"
echo "win_fall_ns = $&win_fall_ns"
echo "p_div2_mw = $&p_div2_mw"
echo "p_div16_mw = $&p_div16_mw"

* Release at eight phases across one input period, and a ninth one period on, which only
* helps to find the step. Vectors live in the plot of their run, so what the next run needs
* is kept in variables. The release error is the first out edge against the first ref_late
* edge after the detector starts, less the offset between the rst and ref crossings at
* release, so it equals the latency less the replica's delay.
set lmin = 1
set lmax = -1
set lsum = 0
set rsum = 0
set missed = 0
set prev = 0
set plo = -1
set phi = -1
set llo = 0
set lhi = 0
foreach k 0 1 2 3 4 5 6 7 8
  let t = 8e-9 + $k*tvco/8
  alterparam trel = $&t
  reset
  let tstop = t + 32*tvco + 3n
  tran 5p $&tstop 0 8p
  let trst = -1
  let tref1 = -1
  let tref2 = -1
  let tout1 = -1
  let tlate = -1
  meas tran trst when v(rst)=v(half) fall=1
  meas tran tref1 when v(ref)=v(half) rise=1
  meas tran tref2 when v(ref)=v(half) rise=2
  meas tran tout1 when v(out)=v(half) rise=1 td=$&trst
  let tpfd = trst + 16*tvco
  meas tran tlate when v(xpfd.ref_late)=v(half) rise=1 td=$&tpfd
  if trst < 0 | tref1 < 0 | tref2 < 0 | tout1 < 0 | tlate < 0
    set missed = 1
    echo "release phase $k/8: missing edge (rst $&trst, ref $&tref1 $&tref2, out $&tout1, ref_late $&tlate)"
  else
    let late = tout1-trst-32*tvco
    let replica = tlate-tref2
    let late_ns = late/1e-9
    let replica_ps = replica/1e-12
    let err_ps = (late-replica)/1e-12
    let skew_ps = (tref1-trst)/1e-12
    echo "release phase $k/8: latency_ns $&late_ns  replica_ps $&replica_ps  error_ps $&err_ps  (ref after rst $&skew_ps ps)"
    if abs(tref1-trst) > 20e-12
      set missed = 1
      echo "release phase $k/8: ref and rst more than 20 ps apart"
    end
    if $k < 8
      if late < $lmin
        set lmin = $&late
      end
      if late > $lmax
        set lmax = $&late
      end
      let sum = $lsum + late
      set lsum = $&sum
      let sum = $rsum + replica
      set rsum = $&sum
    end
    * the latency falls with the release phase and steps up by one period where the
    * latch first misses its edge
    if $k > 0 & $plo < 0
      if late > $prev + tvco/2
        let p = $k - 1
        set plo = $&p
        set phi = $k
        set llo = $prev
        set lhi = $&late
      end
    end
    set prev = $&late
  end
end

* The step's position sets the range's ends, so it is found to 50/32 ps by bisection.
* A release right at the step can cost the latch a further period, which is reported
* and taken off the upper end.
if $plo < 0
  set missed = 1
  echo "no step in the latency over the release phases"
end
set extra = 0
if $missed = 0
  foreach step 1 2 3 4 5
    let p = ($plo + $phi)/2
    set pmid = $&p
    let t = 8e-9 + p*tvco/8
    alterparam trel = $&t
    reset
    let tstop = t + 32*tvco + 3n
    tran 5p $&tstop 0 8p
    let trst = -1
    let tout1 = -1
    meas tran trst when v(rst)=v(half) fall=1
    meas tran tout1 when v(out)=v(half) rise=1 td=$&trst
    if trst < 0 | tout1 < 0
      set missed = 1
      echo "release phase $pmid/8: no out edge"
    else
      let late = tout1-trst-32*tvco
      let late_ns = late/1e-9
      echo "release phase $pmid/8: latency_ns $&late_ns"
      if late > $llo + tvco/2
        set phi = $pmid
        set lhi = $&late
      else
        set plo = $pmid
        set llo = $&late
      end
    end
  end
  let skipped = floor(($lhi - $llo)/tvco + 0.5) - 1
  if skipped > 0
    echo "release phase $phi/8: the latch took $&skipped more input periods"
    let upper = $lhi - skipped*tvco
    set lhi = $&upper
  end
end
if $missed = 0
  let latency_ns = $lsum/8/1e-9
  let latency_spread_ps = ($lmax - $lmin)/1e-12
  let replica = $rsum/8
  let release_error_min_ps = ($llo - replica)/1e-12
  let release_error_max_ps = ($lhi - replica)/1e-12
  let release_error_mid_ps = (($llo + $lhi)/2 - replica)/1e-12
  let ref_replica_ps = replica/1e-12
else
  let latency_ns = -1
  let latency_spread_ps = -1
  let release_error_min_ps = -1e6
  let release_error_max_ps = -1e6
  let release_error_mid_ps = -1e6
  let ref_replica_ps = -1
end
echo "latency_ns = $&latency_ns (first out edge less 32 input periods, mean of 8 phases)"
echo "latency_spread_ps = $&latency_spread_ps (over the 8 phases)"
echo "release step between phases $plo/8 and $phi/8"
echo "release_error_min_ps = $&release_error_min_ps (just before the step)"
echo "release_error_max_ps = $&release_error_max_ps (just after the step)"
echo "release_error_mid_ps = $&release_error_mid_ps (middle of the range)"
echo "ref_replica_ps = $&ref_replica_ps (ref to ref_late, mean of 8 phases)"
alterparam trel = 8n
let tstop = 8n + 64*tvco + 3n

* lowest amplitude at 2.5 GHz, the first that fails ends the search
set lowest = -1
set broken = 0
foreach a 0.2 0.15 0.1 0.07 0.05 0.035 0.025
  if $broken = 0
    alterparam amp = $a
    reset
    tran 5p $&tstop 0 8p
    let trst = -1
    let tout1 = -1
    let tout2 = -1
    let td2a = -1
    let td2b = -1
    meas tran trst when v(rst)=v(half) fall=1
    meas tran tout1 when v(out)=v(half) rise=1 td=$&trst
    meas tran tout2 when v(out)=v(half) rise=2 td=$&trst
    meas tran td2a when v(d2)=v(half) rise=3 td=$&trst
    meas tran td2b when v(d2)=v(half) rise=23 td=$&trst
    let r2 = (td2b-td2a)/tvco/20
    let r32 = (tout2-tout1)/tvco
    let late_ns = (tout1-trst-32*tvco)/1e-9
    echo "amp_v $a: ratio_d2 $&r2  ratio_out $&r32  latency_ns $&late_ns"
    if trst < 0 | tout1 < 0 | tout2 < 0 | td2a < 0 | td2b < 0
      set broken = 1
    end
    if abs(r2 - 2) > 0.01 | abs(r32 - 32) > 0.1 | late_ns < 0 | late_ns > 3
      set broken = 1
    end
    if $broken = 0
      set lowest = $a
    end
  end
end
echo "min_amp_v = $lowest (peak, single-ended, at 2.5 GHz)"
alterparam amp = 0.15

* input range at 0.15 V peak: every frequency on the grid must divide
set fails = 0
foreach fghz 2.0 2.2 2.4 2.6 2.8 3.0
  let fhz = $fghz*1e9
  alterparam fin = $&fhz
  reset
  let tstop = 8n + 64/fhz + 3n
  tran 5p $&tstop 0 8p
  let fhz = $fghz*1e9
  let trst = -1
  let tout1 = -1
  let tout2 = -1
  let td2a = -1
  let td2b = -1
  meas tran trst when v(rst)=v(half) fall=1
  meas tran tout1 when v(out)=v(half) rise=1 td=$&trst
  meas tran tout2 when v(out)=v(half) rise=2 td=$&trst
  meas tran td2a when v(d2)=v(half) rise=3 td=$&trst
  meas tran td2b when v(d2)=v(half) rise=23 td=$&trst
  let r2 = (td2b-td2a)*fhz/20
  let r32 = (tout2-tout1)*fhz
  let late_ns = (tout1-trst-32/fhz)/1e-9
  echo "fin_ghz $fghz: ratio_d2 $&r2  ratio_out $&r32  latency_ns $&late_ns"
  if trst < 0 | tout1 < 0 | tout2 < 0 | td2a < 0 | td2b < 0
    set fails = 1
  end
  if abs(r2 - 2) > 0.01 | abs(r32 - 32) > 0.1 | late_ns < 0 | late_ns > 3
    set fails = 1
  end
end
echo "range_fails = $fails (2.0 to 3.0 GHz at 0.15 V peak)"
.endc
.end
