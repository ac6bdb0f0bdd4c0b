QVCO array: tank capacitance at 2.5 GHz over the 16 band codes, band steps of both banks
.include spice/coil.spice
.option num_threads=1
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* bias as in the QVCO
inb vdd nb 20u $ one bias unit
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' $ unit, as the bias block's nb
ecas vcas_open 0 vdd 0 0.8357 $ ladder ratio of the bias block, 1.50 V at 1.8 V
rcas vcas_open vcas 12.4k $ ladder's source resistance at the vcas tap
ccas vcas 0 4p $ the bias block's vcas decoupling
ven en 0 {vdd}

* Band and trim bits from the logic's CMOS outputs. Band code set in .control, trim at 16.
vbb0 b0_drive 0 0
vbb1 b1_drive 0 0
vbb2 b2_drive 0 0
vbb3 b3_drive 0 0
vtt0 t0_drive 0 0
vtt1 t1_drive 0 0
vtt2 t2_drive 0 0
vtt3 t3_drive 0 0
vtt4 t4_drive 0 {vdd}
rbb0 b0_drive b0 1k $ output resistance of a small logic driver
rbb1 b1_drive b1 1k
rbb2 b2_drive b2 1k
rbb3 b3_drive b3 1k
rtt0 t0_drive t0 1k
rtt1 t1_drive t1 1k
rtt2 t2_drive t2 1k
rtt3 t3_drive t3 1k
rtt4 t4_drive t4 1k

* tanks' common mode through the coils' centre taps, as in the QVCO
xcoil_i ip in vdd coil
xcoil_q qp qn vdd coil

xarray ip in qp qn b0 b1 b2 b3 t0 t1 t2 t3 t4 vcas en nb vdd vss qvco_array

* Both tanks are driven at once, Q a quarter cycle behind I as in the QVCO, so each tank sees
* what it sees while oscillating. The coupling pair adds the other tank's quadrature current,
* which does not change with the band code, so the steps are the tank's own. Holding both
* voltages also keeps the Q bank, switched by the same bits, out of the I tank's steps, which it
* would reach through the coupling pairs if the Q tank were left free.
vdrive_i ip in dc 0 ac 1
vdrive_q qp qn dc 0 ac 1 -90

* The coil's own admittance is read from a spare coil on the same drive and taken off.
xcoil_ref rp rn vdd coil
vdrive_ref rp rn dc 0 ac 1

.control
set num_threads=1
let omega = 2*pi*2.5e9

* every code starts at -1, so a failed analysis leaves a value that fails the checks below
let cap_i = vector(16)*0 - 1
let cap_q = vector(16)*0 - 1

let code = 0
while code < 16
 let level = vddv*(code % 2)
 alter vbb0 dc = $&level
 let level = vddv*(floor(code/2) % 2)
 alter vbb1 dc = $&level
 let level = vddv*(floor(code/4) % 2)
 alter vbb2 dc = $&level
 let level = vddv*(floor(code/8) % 2)
 alter vbb3 dc = $&level

 * operating point first, because a failed one still gives an AC result
 destroy all
 let biased = 0
 let supply_ma = -1
 let tank_low = -1
 op
 let supply_ma = -i(vdd)*1e3
 let tank_low = vddv - min(min(v(ip), v(in)), min(v(qp), v(qn)))
 if tank_low > 0 & tank_low < 0.02 & supply_ma > 1 & supply_ma < 4
  let biased = 1
 end
 echo code $&code supply_ma $&supply_ma tank_below_vdd_v $&tank_low

 destroy all
 let y_i = -1
 let y_q = -1
 let at_hz = -1
 ac lin 1 2.5g 2.5g
 let at_hz = real(frequency)
 let y_ref = -i(vdrive_ref)/(v(rp)-v(rn))
 let y_i = -i(vdrive_i)/(v(ip)-v(in)) - y_ref
 let y_q = -i(vdrive_q)/(v(qp)-v(qn)) - y_ref
 if biased = 1 & abs(at_hz - 2.5e9) < 1
  let cap_i[code] = imag(y_i)/omega
  let cap_q[code] = imag(y_q)/omega
 end
 let cap_i_ff = cap_i[code]*1e15
 let cap_q_ff = cap_q[code]*1e15
 echo code $&code cap_i_ff $&cap_i_ff cap_q_ff $&cap_q_ff
 let code = code + 1
end

* Steps are taken as capacitance falling with the code. The mean step is the bank's span over
* 15, so a bank that does not fall from code 0 to 15 gets no figure.
let failed = 0
if vecmin(cap_i) <= 0 | vecmin(cap_q) <= 0
 let failed = 1
end
if cap_i[0] <= cap_i[15] | cap_q[0] <= cap_q[15]
 let failed = 1
end
if failed = 0
 let mean_i = (cap_i[0] - cap_i[15])/15
 let mean_q = (cap_q[0] - cap_q[15])/15
 let worst_i = 0
 let worst_q = 0
 let code = 0
 while code < 15
  let step_i = cap_i[code] - cap_i[code+1]
  let step_q = cap_q[code] - cap_q[code+1]
  let step_i_pct = step_i/mean_i*100
  let step_q_pct = step_q/mean_q*100
  echo step $&code to next i_pct $&step_i_pct q_pct $&step_q_pct
  if abs(step_i) > worst_i
   let worst_i = abs(step_i)
  end
  if abs(step_q) > worst_q
   let worst_q = abs(step_q)
  end
  let code = code + 1
 end
 let step_max_i = worst_i/mean_i*100
 let step_max_q = worst_q/mean_q*100
 let step_max = step_max_i
 if step_max_q > step_max_i
  let step_max = step_max_q
 end
 let c_i0 = cap_i[0]*1e15
 let c_i15 = cap_i[15]*1e15
 let c_q0 = cap_q[0]*1e15
 let c_q15 = cap_q[15]*1e15
 echo cap_i_code0_ff = $&c_i0
 echo cap_i_code15_ff = $&c_i15
 echo cap_q_code0_ff = $&c_q0
 echo cap_q_code15_ff = $&c_q15
 echo step_max_i_pct = $&step_max_i
 echo step_max_q_pct = $&step_max_q
 echo step_max_pct = $&step_max
else
 echo array bench failed: a code without a capacitance or a bank that does not fall
 quit 1
end
.endc
.end
