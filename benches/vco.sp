QVCO sign-off: 16 bands at vtune 0.4, 0.85 and 1.3 V, starts with I ahead and with Q ahead
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/coil.spice
.include spice/qvco_core.spice
.include spice/qvco_array.spice
.include spice/qvco.spice
.option num_threads=1
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* bias: the bias block's ladder fractions of vdd, and one 20 uA NMOS unit for nb
vtune vtune 0 0.85
ven en 0 {vdd}
vvcas vcas 0 {vdd*1.5/1.8}
vvb0 vb0 0 {vdd*0.45/1.8}
vvb1 vb1 0 {vdd*0.85/1.8}
vvb2 vb2 0 {vdd*1.25/1.8}
ibias vdd nb 20u
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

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

xvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en nb vcas vb0 vb1 vb2 vdd vss qvco

* Stand-in loads until the buffers and divider are final: per input pair, a 100 fF
* coupling MIM into 30 fF of gate, with a bias resistor. Each tank side carries
* two buffer inputs and the divider's (I) or its dummy's (Q) input.
.subckt standin_load x vss
xc_couple x g sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
xc_gate g vss sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72
xr_bias g vss vss sky130_fd_pr__res_high_po W=0.35 L=40
.ends standin_load
xload_ip1 ip vss standin_load
xload_ip2 ip vss standin_load
xload_ip3 ip vss standin_load
xload_in1 in vss standin_load
xload_in2 in vss standin_load
xload_in3 in vss standin_load
xload_qp1 qp vss standin_load
xload_qp2 qp vss standin_load
xload_qp3 qp vss standin_load
xload_qn1 qn vss standin_load
xload_qn2 qn vss standin_load
xload_qn3 qn vss standin_load

* Start-up kicks, bench sources only: a 40 ps current pulse across each tank. The
* first tank kicked leads by the 100 ps between the pulses.
ikick_i ip in pulse(0 4m 0.1n 20p 20p 40p 1)
ikick_q qp qn pulse(0 4m 0.2n 20p 20p 40p 1)

.control
set num_threads=1
save ip in qp qn
let f04 = vector(16)*0
let f085 = vector(16)*0
let f13 = vector(16)*0
let failed = 0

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

    * runs: 1 at 0.4 V, 2 at 1.3 V, 3 at 0.85 V, all I ahead; 4 at 0.85 V with Q ahead,
    * which is given longer because the cascode has to turn the wrong mode round
    foreach run 1 2 3 4
     set vt = 0.85
     set tstop = 8n
     set start = iahead
     alter @ikick_i[pulse] = [ 0 4m 0.1n 20p 20p 40p 1 ]
     alter @ikick_q[pulse] = [ 0 4m 0.2n 20p 20p 40p 1 ]
     if $run = 1
      set vt = 0.4
     end
     if $run = 2
      set vt = 1.3
     end
     if $run = 4
      set tstop = 29.5n
      set start = qahead
      alter @ikick_i[pulse] = [ 0 4m 0.2n 20p 20p 40p 1 ]
      alter @ikick_q[pulse] = [ 0 4m 0.1n 20p 20p 40p 1 ]
     end
     alter vtune dc = $vt
     tran 5p $tstop 0 8p

     * settled figures over the last 2.5 ns; a failed meas keeps its old value,
     * so every result is preset to -1 and checked
     let vi = v(ip)-v(in)
     let vq = v(qp)-v(qn)
     let window = $tstop - 2.5n
     let ti = -1
     let tf = -1
     let tq = -1
     let amp = -1
     meas tran ti when vi=0 rise=1 from=$&window
     meas tran tf when vi=0 rise=5 from=$&window
     meas tran amp max vi from=$&window
     if ti > 0
      meas tran tq when vq=0 rise=1 from=$&ti
     end
     if ti > 0 & tf > ti & tq > 0 & amp > 0.05
      let period = (tf-ti)/4
      let f = 1e-9/period
      let lag = (tq-ti)/period*360
      if lag >= 360
       let lag = lag - 360
      end
      if $run = 1
       let f04[band] = f
      end
      if $run = 2
       let f13[band] = f
      end
      if $run = 3
       let f085[band] = f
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
end
echo f_low_ghz = $&flow
echo f_high_ghz = $&fhigh
echo overlap_min_pct = $&ovmin
.endc
.end
