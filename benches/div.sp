Dividers at the corner: ratio, window, current, and the retimed release with its error over release phases and launch times
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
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
* trel is the rising reference edge that releases the dividers, and launch is the logic's
* delay from the falling reference edge before it to rst_logic.
.param fin=2.5e9 amp=0.15 trel=7n launch=0.75n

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

* Reference through 50 Ohm with 50 ps edges at fin/32. It starts high and falls half a period
* before trel, so the edge that releases the dividers is the first rising one, at trel.
vref sref 0 pulse({vdd} 0 {trel-16/fin-25p} 50p 50p {16/fin-50p} {32/fin})
rref sref ref 50

* The logic's div_rst: a kit flop's output, about 2 kOhm with a 150 ps edge, into its route.
* Its 50 % point falls launch after the falling reference edge's.
vrst_logic srst_logic 0 pwl(0 {vdd} {trel-16/fin+launch-75p} {vdd} {trel-16/fin+launch+75p} 0)
rrst_logic srst_logic rst_logic 2k
crst_logic rst_logic 0 10f

* The detector and pump start half a reference period after the release, as pfd_rst does.
vprst sprst 0 pwl(0 {vdd} {trel+16/fin} {vdd} {trel+16/fin+50p} 0)
rprst sprst prst 50
xpfd ref out prst up upb dn dnb rst_logic rst_div ref_late vddp vss pfd

* The reference edges before the bench starts would have left the retiming flop holding
* rst_div high, so it starts there.
.ic v(xpfd.ty)={vdd} v(xpfd.tq)=0

xdiv2 ip in qp qn en rst_div nb d2 vdd2 vss div2_cml
xdiv16 d2 rst_div out win out_logic vdd16 vss div16_tspc

* pump at icode 2 on the bench's bias, vcp held at mid range
vpre vpre 0 0
vpsel vpsel 0 0
vcp vcp 0 0.85
xcp up upb dn dnb en vss en vss vpre vpsel vmid vend vcp nb ipump vddp vss cp

* loads: the logic's inputs
clogic_out out_logic 0 5f
clogic_win win 0 5f
clogic_late ref_late 0 5f

.control
set num_threads=1
let tvco = 1/2.5e9

* Every run releases on the rising ref edge at trel. A failed meas keeps its old value, so
* every result is preset to -1 and checked.
*
* Run 0 releases at phase 0 and lasts two output periods, for the ratio, window and currents.
* It also gives the divide-by-16's delay from the sixth d2 edge to the first out edge, and the
* replica's delay one reference period on, neither of which a release phase changes, so the
* later runs stop at the sixth d2 edge. Near the step the latch's slow decision moves the
* first d2 edge by up to 10 ps, but not the later ones. The latency falls one for one with the release phase and
* steps up by one input period where the latch first misses its edge, so runs 1 to 7 find
* that step by bisection over one input period (to 400/128 ps) at the middle launch. A run
* more than one and a half periods above the falling line cost the latch a further period,
* which is reported and taken off. Runs 8 to 11 repeat both ends of the range at the
* earliest and the latest launch.
set missed = 0
set plo = 0
set phi = 8
set llo = 0
set lhi = 0
set l0 = 0
set tdiv16 = 0
set rsum = 0
set csum = 0
set count = 0
set emin = 1e6
set emax = -1e6
foreach run 0 1 2 3 4 5 6 7 8 9 10 11
  let p = ($plo + $phi)/2
  let l = 0.75e-9
  if $run = 0
    let p = 0
  end
  if $run > 7
    let p = $plo
    if $run = 9 | $run = 11
      let p = $phi
    end
    let l = 0
    if $run > 9
      let l = 1.5e-9
    end
  end
  set phase = $&p
  let launch_set_ns = l/1e-9
  set launch = $&launch_set_ns
  let t = 7e-9 + p*tvco/8
  alterparam trel = $&t
  alterparam launch = $&l
  reset
  let tstop = t + 6.2n
  if $run = 0
    let tstop = t + 64*tvco + 5n
  end
  tran 5p $&tstop 0 8p
  let tfall = -1
  let tlaunch = -1
  let trise = -1
  let trd = -1
  let td2 = -1
  let td2b = -1
  let td2d = -1
  let td2f = -1
  let tlate = -1
  meas tran tfall when v(ref)=v(half) fall=1
  meas tran tlaunch when v(rst_logic)=v(half) fall=1
  meas tran trise when v(ref)=v(half) rise=1
  meas tran trd when v(rst_div)=v(half) fall=1
  meas tran td2 when v(d2)=v(half) rise=1 td=$&trd
  meas tran td2b when v(d2)=v(half) rise=2 td=$&trd
  meas tran td2d when v(d2)=v(half) rise=4 td=$&trd
  meas tran td2f when v(d2)=v(half) rise=6 td=$&trd
  meas tran tlate when v(ref_late)=v(half) rise=1
  if tfall < 0 | tlaunch < 0 | trise < 0 | trd < 0 | td2 < 0 | td2b < 0 | td2d < 0 | td2f < 0 | tlate < 0
    set missed = 1
    echo "run $run, phase $phase/8, launch $launch ns: missing edge (ref $&tfall $&trise, rst_logic $&tlaunch, rst_div $&trd, d2 $&td2 $&td2f, ref_late $&tlate)"
  else
    if abs(trise-t) > 30e-12
      set missed = 1
      echo "run $run: the releasing ref edge is not at trel"
    end
    if $run = 0
      let tref2 = -1
      let tout1 = -1
      let tlate2 = -1
      let tpfd = t + 16*tvco
      meas tran tref2 when v(ref)=v(half) rise=2
      meas tran tout1 when v(out)=v(half) rise=1 td=$&trd
      meas tran tlate2 when v(ref_late)=v(half) rise=1 td=$&tpfd
      if tref2 < 0 | tout1 < 0 | tlate2 < 0
        set missed = 1
        echo "run 0: missing out or ref_late edge one reference period on"
      end
      let d16 = tout1-td2f-20*tvco
      set tdiv16 = $&d16
      let d16_ps = d16/1e-12
      echo "divide_by_16_delay_ps = $&d16_ps (sixth d2 edge to first out edge, less 10 d2 periods)"
      let d16 = tout1-td2-30*tvco
      set tdiv16a = $&d16
      let d16 = tout1-td2b-28*tvco
      set tdiv16b = $&d16
      let d16 = tout1-td2d-24*tvco
      set tdiv16d = $&d16
      * The detector is out of reset one period on, and its up flop loads ref_late a little
      * differently there (about 4 ps at tt), so that edge sets the replica for every run.
      let rep = tlate2-tref2
      set replica0 = $&rep
      let rep = tlate-trise
      set release_replica0 = $&rep
      let rep_ps = (tlate-trise)/1e-12
      echo "run 0: replica on the releasing edge, detector in reset, $&rep_ps ps"
    end
    let late = td2f + 20*tvco + $tdiv16 - trise - 32*tvco
    * the same from earlier d2 edges, which the latch's slow decisions near the step move
    let late1_ps = (td2 + 30*tvco + $tdiv16a - trise - 32*tvco)/1e-12
    let late2_ps = (td2b + 28*tvco + $tdiv16b - trise - 32*tvco)/1e-12
    let late4_ps = (td2d + 24*tvco + $tdiv16d - trise - 32*tvco)/1e-12
    echo "run $run: latency from d2 edges 1, 2 and 4: $&late1_ps $&late2_ps $&late4_ps ps"
    if $run = 0
      set l0 = $&late
    end
    * branch: 0 on the falling line through run 0, 1 a period above it
    let branch = floor((late - ($l0 - p*tvco/8))/tvco + 0.5)
    let skipped = 0
    if branch > 1
      let skipped = branch - 1
      let branch = 1
      echo "run $run, phase $phase/8: the latch took $&skipped more input periods, taken off"
    end
    let late = late - skipped*tvco
    let retime = trd-trise
    let replica = $replica0
    if abs(tlate - trise - $release_replica0) > 1e-12
      set missed = 1
      echo "run $run: the replica moved by more than 1 ps"
    end
    let err = (late-replica)/1e-12
    let late_ns = late/1e-9
    let divider_ns = (late-retime)/1e-9
    let retime_ps = retime/1e-12
    let replica_ps = replica/1e-12
    let launch_ns = (tlaunch-tfall)/1e-9
    echo "run $run, phase $phase/8: launch_ns $&launch_ns  retime_ps $&retime_ps  divider_latency_ns $&divider_ns  latency_ns $&late_ns  replica_ps $&replica_ps  error_ps $&err"
    let sum = $rsum + replica
    set rsum = $&sum
    let sum = $csum + retime
    set csum = $&sum
    let sum = $count + 1
    set count = $&sum
    if $run > 0 & $run < 8
      if branch > 0
        set phi = $phase
        set lhi = $&late
      else
        set plo = $phase
        set llo = $&late
      end
    end
    if $run = 0
      set llo = $&late
    end
    if $run > 7
      * a run this close to the step can land on the other branch, which is one period away
      let want = 0
      if $run = 9 | $run = 11
        let want = 1
      end
      if branch <> want
        echo "run $run, phase $phase/8: on the other side of the step, moved by one period"
        let err = err + (want-branch)*tvco/1e-12
      end
    end
    if err < $emin
      set emin = $&err
    end
    if err > $emax
      set emax = $&err
    end
  end
  if $run = 0
    let tout2 = -1
    let td2a = -1
    let td2b = -1
    let twinr = -1
    let twinf = -1
    let tlog = -1
    meas tran tout2 when v(out)=v(half) rise=2 td=$&trd
    meas tran td2a when v(d2)=v(half) rise=3 td=$&trd
    meas tran td2b when v(d2)=v(half) rise=23 td=$&trd
    let twin = tout1+2n
    meas tran twinr when v(win)=v(half) rise=1 td=$&twin
    meas tran twinf when v(win)=v(half) fall=1 td=$&twinr
    meas tran tlog when v(out_logic)=v(half) rise=1 td=$&trd
    * preset to a positive current, so a failed meas prints a negative power
    let i2 = 1
    let i16 = 1
    meas tran i2 avg i(vdd2) from=$&tout1 to=$&tout2
    meas tran i16 avg i(vdd16) from=$&tout1 to=$&tout2
    if tout2 < 0 | td2a < 0 | td2b < 0 | twinr < 0 | twinf < 0 | tlog < 0
      set missed = 1
      echo "run 0: missing edge in the second output period"
    end
    let ratio_d2 = (td2b-td2a)/tvco/20
    let ratio_out = (tout2-tout1)/tvco
    let win_rise_ns = (twinr-tout2)/1e-9
    let win_fall_ns = (twinf-tout2)/1e-9
    let out_logic_ps = (tlog-tout1)/1e-12
    let p_div2_mw = -i2*vddv*1e3
    let p_div16_mw = -i16*vddv*1e3
    echo "ratio_d2 = $&ratio_d2"
    echo "ratio_out = $&ratio_out"
    echo "win_rise_ns = $&win_rise_ns (from the out rising edge)"
    echo "win_fall_ns = $&win_fall_ns"
    echo "out_logic_after_out_ps = $&out_logic_ps"
    echo "p_div2_mw = $&p_div2_mw"
    echo "p_div16_mw = $&p_div16_mw"
  end
end

* The step came just before phase 0 when no run went over the line: the upper end is then
* run 0's own latency, one period on.
if $phi = 8
  set lhi = $l0
end
if $missed = 0
  let replica = $rsum/$count
  let retime_delay_ps = $csum/$count/1e-12
  let divider_latency_min_ns = ($llo - $csum/$count)/1e-9
  let divider_latency_max_ns = ($lhi - $csum/$count)/1e-9
  let release_error_min_ps = $emin
  let release_error_max_ps = $emax
  let release_error_mid_ps = ($emin + $emax)/2
  let ref_replica_ps = replica/1e-12
else
  let retime_delay_ps = -1
  let divider_latency_min_ns = -1
  let divider_latency_max_ns = -1
  let release_error_min_ps = -1e6
  let release_error_max_ps = -1e6
  let release_error_mid_ps = -1e6
  let ref_replica_ps = -1
end
echo "retime_delay_ps = $&retime_delay_ps (rising ref to falling rst_div, mean of the runs)"
echo "divider_latency_min_ns = $&divider_latency_min_ns (from rst_div, just before the step)"
echo "divider_latency_max_ns = $&divider_latency_max_ns (from rst_div, just after the step)"
echo "release step between phases $plo/8 and $phi/8"
echo "release_error_min_ps = $&release_error_min_ps (over the release phases and launches 0, 0.75 and 1.5 ns)"
echo "release_error_max_ps = $&release_error_max_ps"
echo "release_error_mid_ps = $&release_error_mid_ps (middle of the range)"
echo "ref_replica_ps = $&ref_replica_ps (ref to ref_late, mean of the runs)"
echo "missed = $missed"
.endc
.end
