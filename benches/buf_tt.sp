wolquad cml2cmos: duty, edges, delay, current and tank load at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/cml2cmos.spice
.option num_threads=1
.option method=trap

* At the slow corners the .lib line is replaced by the corner's header, as the
* sign-off tool does, and the same control block prints the duty there.
.param amp=0.5 fin=2.5e9 ibias=20u ven=1

* supplies, one per buffer for its current
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vdd_s vdd_s 0 {vdd}
ven en 0 {ven*vdd}

* bias unit as the bias block has it
ibias vdd_s nb {ibias}
xmb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* tank stand-in: differential sine at common mode vdd through 50 Ohm
vsp sp 0 sin({vdd} {amp} {fin} 0 0 0) ac 0.5
vsn sn 0 sin({vdd} {amp} {fin} 0 0 180) ac 0.5 180
rsp sp p 50
rsn sn n 50

* buffer k takes (p, n), buffer k' takes (n, p)
xbuf_a p n en nb out_a vdd_a 0 cml2cmos
xbuf_b n p en nb out_b vdd_b 0 cml2cmos

* loads: one lane clock and the sensor's two gate inputs on each output
cload_a out_a 0 100f
cload_b out_b 0 100f
xsense_pa sense_a out_a vdd_s vdd_s sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xsense_na sense_a out_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xsense_pb sense_b out_b vdd_s vdd_s sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xsense_nb sense_b out_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
cw_sense_a sense_a 0 2f $ wire estimate
cw_sense_b sense_b 0 2f $ wire estimate

.control
set num_threads=1
let tstop = 40n
let tmeas = 30n
let period = 400p

* tank load: small-signal input admittance of one tank node (two buffer inputs)
op
ac lin 1 2.5e9 2.5e9
let ytank = -i(vsp)/v(p)
let ctank = imag(ytank)/(2*pi*2.5e9)/1f
let ctank_r = real(ctank)
echo "tank node load (two buffer inputs): $&ctank_r fF"

foreach a 0.5 0.3
  alterparam amp = $a
  reset
  tran 2p $&tstop 0 8p
  meas tran vddv avg v(vdd_a) from=1n to=2n
  let vth = 0.5*vddv
  let v20 = 0.2*vddv
  let v80 = 0.8*vddv
  foreach o out_a out_b
    * duty over ten cycles at half supply
    meas tran t0 when v($o)=$&vth rise=1 td=$&tmeas
    let t = t0
    let highsum = 0
    let k = 0
    while k < 10
      meas tran tf when v($o)=$&vth fall=1 td=$&t
      let highsum = highsum + tf - t
      let tn = t + 0.5*period
      meas tran t when v($o)=$&vth rise=1 td=$&tn
      let k = k + 1
    end
    let duty = 100*highsum/(t - t0)
    meas tran r20 when v($o)=$&v20 rise=1 td=$&tmeas
    meas tran r80 when v($o)=$&v80 rise=1 td=$&tmeas
    meas tran f80 when v($o)=$&v80 fall=1 td=$&tmeas
    meas tran f20 when v($o)=$&v20 fall=1 td=$&tmeas
    let trise = (r80 - r20)/1p
    let tfall = (f20 - f80)/1p
    echo "amp $a V $o: duty $&duty % rise 20-80 $&trise ps fall 80-20 $&tfall ps"
  end
  * delay from the input crossing to the output crossing
  meas tran tx when v(p)=v(n) rise=1 td=$&tmeas
  meas tran to when v(out_a)=$&vth rise=1 td=$&tx
  let delay = (to - tx)/1p
  meas tran iavg avg i(vdd_a) from=$&tmeas to=$&tstop
  let idd = -iavg/1u
  let pwr = -iavg*vddv/1m
  echo "amp $a V: delay $&delay ps, supply $&idd uA, $&pwr mW per buffer"
end

* disabled: supply current and output level
alterparam amp = 0.5
alterparam ven = 0
reset
tran 10p 10n 0 10p
meas tran ioff avg i(vdd_a) from=8n to=10n
meas tran voff avg v(out_a) from=8n to=10n
let ioff_na = -ioff/1n
echo "en low: supply $&ioff_na nA, out $&voff V"
quit
.endc
.end
