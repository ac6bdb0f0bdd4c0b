QVCO sign-off: start-up gain, 16 bands at vtune 0.4, 0.85 and 1.3 V, starts with I ahead and with Q ahead
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/coil.spice
.include spice/qvco.spice
.option num_threads=1
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* the oscillator on its own source, so that its power can be read
vdd_vco vddq 0 {vdd}

* controls as in lock; the loads have their own enable so that the cores alone can be
* switched off for the tank measurement
vtune vtune 0 0.85
ven en 0 {vdd}
vvco_en vco_en 0 {vdd}
vload_en load_en 0 {vdd}

* The divide-by-2 is held in reset for every operating point and released 50 ps into each
* transient: a free-running latch loop has only its metastable point as a DC solution, which
* ngspice reaches by gmin stepping at several seconds an analysis.
vdiv_rst div_rst 0 dc {vdd} pwl(0 {vdd} 50p {vdd} 70p 0)

* band code set in .control; trim at mid-scale (16)
vbb0 b0 0 0
vbb1 b1 0 0
vbb2 b2 0 0
vbb3 b3 0 0
vtt0 t0 0 0
vtt1 t1 0 0
vtt2 t2 0 0
vtt3 t3 0 0
vtt4 t4 0 {vdd}

* bias block
xbias en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias

* oscillator
xvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 vco_en vss nb vcas vb0 vb1 vb2 vddq vss qvco

* Divide-by-2 on the I tank with its dummy on the Q tank. The divide-by-16 is left out: it
* loads only div2_out, moved no frequency, lag or power of a 0.4 V start by more than 1e-7, and
* took a quarter of the cost of every time point.
xdiv2 ip in qp qn load_en div_rst nb div2_out vdd vss div2_cml

* output buffers, k on (p, n) and k' on (n, p), each into 100 fF
xbuf_ip ip in load_en nb clk_ip vdd vss cml2cmos
xbuf_in in ip load_en nb clk_in vdd vss cml2cmos
xbuf_qp qp qn load_en nb clk_qp vdd vss cml2cmos
xbuf_qn qn qp load_en nb clk_qn vdd vss cml2cmos
xcl_ip clk_ip vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcl_in clk_in vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcl_qp clk_qp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xcl_qn clk_qn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* Starts, bench sources only, set in .control for each run. ngspice takes a source's dc value
* (zero) for the transient's operating point, so each start is a current pulse into the tank
* from the first time point to its drop at a set time, and the tank kicked first leads. The
* sources are zero for op and AC, and their AC value drives the tanks for the resistance
* measurement.
istart_i ip in dc 0 pwl(0 0 1n 0) ac 1
istart_q qp qn dc 0 pwl(0 0 1n 0) ac 1

* guess for the bias block's amplifier, which the first Newton pass misses from zero
.nodeset v(xbias.og)=0.65 v(xbias.da)=0.65 v(xbias.xr)=0.85 v(xbias.tail)=0.28

.control
set num_threads=1

* switching pairs at their bias point; a failed probe leaves zero and fails the gain below
let gm_i = 0
let gds_i = 0
let gm_q = 0
let gds_q = 0
let pair_ma = 0
op
let gm_i = @m.xvco.xcore_i.xm_p.msky130_fd_pr__nfet_01v8[gm]
let gds_i = @m.xvco.xcore_i.xm_p.msky130_fd_pr__nfet_01v8[gds]
let gm_q = @m.xvco.xcore_q.xm_p.msky130_fd_pr__nfet_01v8[gm]
let gds_q = @m.xvco.xcore_q.xm_p.msky130_fd_pr__nfet_01v8[gds]
let pair_ma = @m.xvco.xcore_i.xm_p.msky130_fd_pr__nfet_01v8[id]*1e3
let gm_ms = gm_i*1e3
let gds_ms = gds_i*1e3
echo pair id_ma $&pair_ma gm_ms $&gm_ms gds_ms $&gds_ms
destroy all

* Where the first Newton pass fails (every corner at -40 C), gmin stepping fails before source
* stepping finds the point, so the points after the first go to source stepping at once. The
* first keeps gmin stepping, because at tt, 125 C it needs it and source stepping fails there.
option gminsteps=0

* 1 TOhm from every node to ground, as in the duty bench, where source stepping sometimes passed
* through a point at which a resistor of the I/Q sensor overflowed and ngspice printed an error.
option rshunt=1e12

* Tank resistance with the cores off: the peak of the differential impedance in every band,
* both tanks driven at once (their coupling pairs are off too). Only vtune 0.4 V is swept:
* the coil's loss sets the tank resistance, which therefore rises with frequency, and in every
* band at all eight corner runs the resistance at 0.4 V was the lowest of the three voltages.
alter vvco_en dc = 0
let rmin_i = 1e9
let rmin_q = 1e9
let rmin_band = -1
foreach b3 0 1
 foreach b2 0 1
  foreach b1 0 1
   foreach b0 0 1
    let band = 8*$b3+4*$b2+2*$b1+$b0
    let level = $b0*vddv
    alter vbb0 dc = $&level
    let level = $b1*vddv
    alter vbb1 dc = $&level
    let level = $b2*vddv
    alter vbb2 dc = $&level
    let level = $b3*vddv
    alter vbb3 dc = $&level
    alter vtune dc = 0.4
    ac lin 71 1.9g 3.1g
    let zi = mag(v(ip)-v(in))
    let zq = mag(v(qp)-v(qn))
    let ri = -1
    let rq = -1
    meas ac ri max zi
    meas ac rq max zq
    echo tank band $&band vtune 0.4 r_i_ohm $&ri r_q_ohm $&rq
    if ri < rmin_i
     let rmin_i = ri
     let rmin_band = band
    end
    if rq < rmin_q
     let rmin_q = rq
    end
    destroy all
   end
  end
 end
end
alter vvco_en dc = $&vddv

* small-signal loop gain of each core: gm/2 of the pair against the tank's conductance
* and the pair's own output conductance
let gain_i = 0
let gain_q = 0
let startup = 0
if rmin_i > 0 & rmin_q > 0
 let gain_i = (gm_i/2)/(1/rmin_i + gds_i/2)
 let gain_q = (gm_q/2)/(1/rmin_q + gds_q/2)
end
let startup = gain_i
if gain_q < gain_i
 let startup = gain_q
end
echo lowest tank band $&rmin_band r_i_ohm $&rmin_i r_q_ohm $&rmin_q
let rmin = rmin_i
if rmin_q < rmin_i
 let rmin = rmin_q
end
echo tank_r_min_ohm = $&rmin
echo startup_gain = $&startup

save ip in qp qn vdd_vco#branch
let f04 = vector(16)*0
let pmax = -1
let f085 = vector(16)*0
let f13 = vector(16)*0
let failed = 0
let tstop_q = 16n
let tstop_i = 8n

* swing, period and lag carried from one run 1 to the next; band 0 starts from a guess
let coil_i = 13.5e-3
let period = 0.45n
let lead = 0.1n

foreach b3 0 1
 foreach b2 0 1
  foreach b1 0 1
   foreach b0 0 1
    let band = 8*$b3+4*$b2+2*$b1+$b0
    let level = $b0*vddv
    alter vbb0 dc = $&level
    let level = $b1*vddv
    alter vbb1 dc = $&level
    let level = $b2*vddv
    alter vbb2 dc = $&level
    let level = $b3*vddv
    alter vbb3 dc = $&level

    * Run 1 releases Q an eighth of a cycle ahead at 0.85 V, with the previous band's swing
    * and period. The cascode coupling turns it round within about 4 ns and the lag then
    * settles with a time constant of about 2 ns, so the run reads the lag, the frequency
    * and the power over its last 2 ns, with I ahead. A release with Q a quarter cycle ahead
    * sits on the unstable wrong mode and can wait 10 ns before it turns. Runs 2 and 3
    * release I ahead at 0.4 and 1.3 V with run 1's swing and lag. Their frequency still
    * drifts by about 0.005 % between 6 and 8 ns, which would move the band overlap by 1 %
    * of a step, so they are read from 6 ns.
    foreach run 1 2 3
     if $run = 1
      set vt = 0.85
      set tstop = $&tstop_q
      set start = qahead
      let i_on = 0.1n + period/8
      let i_off = i_on + 20p
      alter @istart_q[pwl] = [ 0 $&coil_i 0.1n $&coil_i 0.12n 0 ]
      alter @istart_i[pwl] = [ 0 $&coil_i $&i_on $&coil_i $&i_off 0 ]
     else
      set vt = 0.4
      if $run = 3
       set vt = 1.3
      end
      set tstop = $&tstop_i
      set start = iahead
      let q_on = 0.1n + lead
      let q_off = q_on + 20p
      alter @istart_i[pwl] = [ 0 $&coil_i 0.1n $&coil_i 0.12n 0 0.16n 0 0.18n 0 ]
      alter @istart_q[pwl] = [ 0 $&coil_i $&q_on $&coil_i $&q_off 0 0.4n 0 0.42n 0 ]
     end
     alter vtune dc = $vt
     tran 5p $tstop 0 8p

     * settled figures over the last 2 ns, three cycles; a failed meas keeps its old
     * value, so every result is preset to -1 and checked
     let vi = v(ip)-v(in)
     let vq = v(qp)-v(qn)
     let window = $tstop - 2n
     let ti = -1
     let tf = -1
     let tq = -1
     let amp = -1
     meas tran ti when vi=0 rise=1 from=$&window
     meas tran tf when vi=0 rise=4 from=$&window
     meas tran amp max vi from=$&window
     if ti > 0
      meas tran tq when vq=0 rise=1 from=$&ti
     end
     if ti > 0 & tf > ti & tq > 0 & amp > 0.05
      let period = (tf-ti)/3
      let f = 1e-9/period
      let lag = (tq-ti)/period*360
      if lag >= 360
       let lag = lag - 360
      end
      if $run = 1
       let f085[band] = f
       let iq = 1
       meas tran iq avg i(vdd_vco) from=$&ti to=$&tf
       let pq = -iq*vddv*1e3
       if pq > pmax
        let pmax = pq
       end

       * coil current for a swing of amp from a zero crossing: amp/(2 pi f L), 4 nH
       let coil_i = amp/(2*pi*f*1e9*4e-9)
       if lag > 80 & lag < 100
        let lead = lag/360*period
       else
        let lead = period/4
       end
      end
      if $run = 2
       let f04[band] = f
      end
      if $run = 3
       let f13[band] = f
      end
      echo band $&band vtune $vt start $start f_ghz $&f lag_deg $&lag amp_v $&amp
      echo q_lag_deg = $&lag
     else
      let failed = failed + 1
      echo band $&band vtune $vt start $start measurement failed
      echo q_lag_deg = -1
     end
     destroy all
    end
   end
  end
 end
end

* range and overlap; an obviously failing value if any run failed
let flow = 99
let fhigh = 0
let ovmin = -100
let spanmin = -1
let spanmax = -1
let kmin = -1
let kmax = -1
if failed = 0
 let flow = vecmin(f04)
 let fhigh = vecmax(f13)
 let ovmin = 1000
 let k = 0
 while k < 15
  let ov = (f13[k] - f04[k+1])/(f085[k+1] - f085[k])*100
  echo overlap bands $&k to k+1 pct $&ov
  if ov < ovmin
   let ovmin = ov
  end
  let k = k + 1
 end

 * varactor span over 0.4 to 1.3 V in steps of the band below and above
 let spanmin = 1000
 let spanmax = 0
 let k = 0
 while k < 16
  if k = 0
   let step = f085[1] - f085[0]
  else
   let step = f085[k] - f085[k-1]
  end
  let span = (f13[k] - f04[k])/step
  echo span band $&k steps $&span
  if span < spanmin
   let spanmin = span
  end
  if span > spanmax
   let spanmax = span
  end
  let k = k + 1
 end

 * Kvco at 2.5 GHz in every band that reaches it, from the parabola through the
 * three points of the band
 let kmin = 1e6
 let kmax = -1
 let h = 0.45
 let k = 0
 while k < 16
  if f04[k] <= 2.5 & f13[k] >= 2.5
   let b = (f13[k] - f04[k])/(2*h)
   let c = (f13[k] - 2*f085[k] + f04[k])/(2*h*h)
   let u = (2.5 - f085[k])/b
   let disc = b*b - 4*c*(f085[k] - 2.5)
   if abs(c) > 1e-6 & disc >= 0
    let u = (-b + sqrt(disc))/(2*c)
   end
   let kv = (b + 2*c*u)*1e3
   let vlock = 0.85 + u
   echo kvco band $&k vtune $&vlock mhz_per_v $&kv
   if kv < kmin
    let kmin = kv
   end
   if kv > kmax
    let kmax = kv
   end
  end
  let k = k + 1
 end
 if kmax < 0
  let kmin = -1
 end
end
echo f_low_ghz = $&flow
echo f_high_ghz = $&fhigh
echo overlap_min_pct = $&ovmin
echo span_min_steps = $&spanmin
echo span_max_steps = $&spanmax
echo kvco_lock_min_mhz_v = $&kmin
echo kvco_lock_max_mhz_v = $&kmax
echo qvco_power_mw = $&pmax
.endc
.end
