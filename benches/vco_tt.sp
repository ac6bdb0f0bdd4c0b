QVCO at tt: bands 0, 7, 8 and 15, both start orders, current, swing and vtune load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/coil.spice
.include ../spice/qvco_core.spice
.include ../spice/qvco_array.spice
.include ../spice/qvco.spice
.option num_threads=1
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* bias on its own supply, so that i(vdd) is the oscillator alone
vdd_bias vddb 0 {vdd}
ibias vddb nb 20u
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
vtune vtune 0 0.85 ac 1
ven en 0 {vdd}
vvcas vcas 0 {vdd*1.5/1.8}
vvb0 vb0 0 {vdd*0.85/1.8}
vvb1 vb1 0 {vdd*1.15/1.8}
vvb2 vb2 0 {vdd*1.45/1.8}

* band set in .control, trim at mid-scale (16)
vbb0 b0 0 0
vbb1 b1 0 0
vbb2 b2 0 0
vbb3 b3 0 0
vtt0 t0 0 0
vtt1 t1 0 0
vtt2 t2 0 0
vtt3 t3 0 0
vtt4 t4 0 {vdd}

xvco ip in qp qn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 en 0 nb vcas vb0 vb1 vb2 vdd vss qvco

* stand-in loads: per input pair a 100 fF coupling MIM into 30 fF of gate; two buffers
* and the divider (or its dummy) on every tank side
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

* start-up kicks from bench sources: 40 ps current pulses across each tank, 100 ps apart,
* so the tank kicked first starts about a quarter period ahead
ikick_i ip in pulse(0 4m 0.1n 20p 20p 40p 1)
ikick_q qp qn pulse(0 4m 0.2n 20p 20p 40p 1)

.control
set num_threads=1

* vtune load at 0.85 V, all four tank sides (C3 of the loop filter)
ac dec 2 1meg 10meg
let c3_pf = -imag(i(vtune))/(2*pi*real(frequency))*1e12
let c3_1meg_pf = c3_pf[0]
let c3_10meg_pf = c3_pf[2]
print c3_1meg_pf c3_10meg_pf
destroy all

* disabled
alter ven dc = 0
op
let idd_off_ua = -i(vdd)*1e6
print idd_off_ua
destroy all
alter ven dc = $&vddv

save ip in qp qn vdd#branch
foreach band 0 7 8 15
 let level = 0
 if $band = 7 | $band = 15
  let level = vddv
 end
 alter vbb0 dc = $&level
 alter vbb1 dc = $&level
 alter vbb2 dc = $&level
 let level = 0
 if $band = 8 | $band = 15
  let level = vddv
 end
 alter vbb3 dc = $&level
 foreach run 1 2 3 4
  set vt = 0.85
  set tstop = 8n
  set start = iahead
  alter @ikick_i[pulse] = [ 0 4m 0.1n 20p 20p 40p 1 ]
  alter @ikick_q[pulse] = [ 0 4m 0.2n 20p 20p 40p 1 ]
  if $run = 1
   set vt = 0.4
  end
  if $run = 3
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
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)
  let window = $tstop - 2.5n
  meas tran ti when vi=0 rise=1 from=$&window
  meas tran tf when vi=0 rise=5 from=$&window
  meas tran tq when vq=0 rise=1 from=$&ti
  meas tran swing max vi from=$&window
  meas tran ipmin min v(ip) from=$&window
  meas tran ipmax max v(ip) from=$&window
  meas tran idd avg i(vdd) from=$&window
  let period = (tf-ti)/4
  let f = 1e-9/period
  let lag = (tq-ti)/period*360
  let ima = -idd*1e3
  echo RESULT band $band vtune $vt start $start f_ghz $&f q_lag_deg $&lag swing_vpk $&swing ip $&ipmin to $&ipmax idd_ma $&ima
  destroy all
 end
end
.endc
.end
