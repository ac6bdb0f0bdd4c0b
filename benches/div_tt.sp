* wolquad dividers: ratio, release timing, lock window, current, input sensitivity
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/div2_cml.spice
.include ../spice/div16_tspc.spice

.option num_threads=1
.option method=trap
.param fin=2.5e9 amp=0.5 trel=3n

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
vss vss 0 0
vddb vddb 0 {vdd}
vhalf half 0 {vdd/2}

* bias: one NMOS unit fed 20 uA, as in the bias block
ibias vddb nb 20u
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* controls with 30 ps edges behind 50 Ohm
ven sen 0 {vdd}
ren sen en 50
vrst srst 0 pwl(0 {vdd} {trel} {vdd} {trel+30p} 0)
rrst srst rst 50

xdiv2 ip in qp qn en rst nb d2 vdd2 vss div2_cml
xdiv16 d2 rst out win out_logic vdd16 vss div16_tspc

* loads: the detector's TSPC clock input, the logic's inputs
cpfd_standin out 0 10f
clogic_out out_logic 0 5f
clogic_win win 0 5f

.control
set num_threads=1
let tvco = 1/2.5e9
let tref = 32*tvco

* nominal run: ratio, window and current
tran 5p 45n 0 8p
meas tran trst when v(rst)=v(half) fall=1
meas tran tout1 when v(out)=v(half) rise=1 td=$&trst
meas tran tout3 when v(out)=v(half) rise=3 td=$&trst
meas tran td2a when v(d2)=v(half) rise=5 td=$&trst
meas tran td2b when v(d2)=v(half) rise=25 td=$&trst
let fout_mhz = 2/(tout3-tout1)/1e6
let fd2_ghz = 20/(td2b-td2a)/1e9
let ratio_out = 2.5e9/(fout_mhz*1e6)
let ratio_d2 = 2.5e9/(fd2_ghz*1e9)
meas tran tout2 when v(out)=v(half) rise=2 td=$&trst
let twin = tout1+2n
meas tran twinr when v(win)=v(half) rise=1 td=$&twin
meas tran twinf when v(win)=v(half) fall=1 td=$&twinr
let win_rise_ns = (twinr-tout2)/1e-9
let win_fall_ns = (twinf-tout2)/1e-9
let win_width_ns = (twinf-twinr)/1e-9
meas tran i2 avg i(vdd2) from=$&tout1 to=$&tout3
meas tran i16 avg i(vdd16) from=$&tout1 to=$&tout3
let p2_mw = -i2*v(vdd2)[0]*1e3
let p16_mw = -i16*v(vdd16)[0]*1e3
echo "fd2_ghz = $&fd2_ghz (fin/2 = 1.25)"
echo "fout_mhz = $&fout_mhz (fin/32 = 78.125)"
echo "ratio_d2 = $&ratio_d2"
echo "ratio_out = $&ratio_out"
echo "win_rise_ns = $&win_rise_ns (from the out rising edge)"
echo "win_fall_ns = $&win_fall_ns"
echo "win_width_ns = $&win_width_ns"
echo "p_div2_mw = $&p2_mw"
echo "p_div16_mw = $&p16_mw"

* release at eight phases across one VCO cycle
foreach k 0 1 2 3 4 5 6 7
  let t = 3e-9 + $k*tvco/8
  alterparam trel = $&t
  reset
  tran 5p 19n 0 8p
  let trst = 0
  let tout1 = 0
  meas tran trst when v(rst)=v(half) fall=1
  meas tran tout1 when v(out)=v(half) rise=1 td=$&trst
  let late = tout1-trst-32/2.5e9
  let late_ns = late/1e-9
  echo "release_phase = $k/8  first_edge_minus_tref_ns = $&late_ns"
  if $k = 0
    set lmin = $&late
    set lmax = $&late
    set lsum = 0
  end
  if late < $lmin
    set lmin = $&late
  end
  if late > $lmax
    set lmax = $&late
  end
  let sum = $lsum + late
  set lsum = $&sum
end
let spread_ps = ($lmax - $lmin)/1e-12
let mean_late_ns = $lsum/8/1e-9
let spread_vco = spread_ps*1e-12*2.5e9
echo "release_delay_minus_tref_ns = $&mean_late_ns (mean of 8)"
echo "release_spread_ps = $&spread_ps"
echo "release_spread_vco_cycles = $&spread_vco (limit 1)"

* lowest input amplitude that still divides, judged on ten periods after 8 ns
alterparam trel = 3n
set lowest = none
set broken = 0
foreach a 0.2 0.1 0.07 0.05 0.035
  alterparam amp = $a
  reset
  tran 5p 18n 0 8p
  let ta = 0
  let tb = 1
  meas tran ta when v(d2)=v(half) rise=1 td=8n
  meas tran tb when v(d2)=v(half) rise=11 td=8n
  let f = 10/(tb-ta)/1e9
  echo "amp_v = $a  fd2_ghz = $&f"
  if abs(f/1.25 - 1) > 1e-3
    set broken = 1
  end
  if $broken = 0
    set lowest = $a
  end
end
echo "lowest_amp_v = $lowest (peak, single-ended)"

* highest input frequency that still divides at 0.35 V peak
alterparam amp = 0.35
set highest = none
set broken = 0
foreach fghz 2.2 3.0 4.0 5.0 6.0 7.0
  let fhz = $fghz*1e9
  alterparam fin = $&fhz
  reset
  tran 5p 18n 0 8p
  let ta = 0
  let tb = 1
  meas tran ta when v(d2)=v(half) rise=1 td=8n
  meas tran tb when v(d2)=v(half) rise=11 td=8n
  let f = 10/(tb-ta)/1e9
  echo "fin_ghz = $fghz  fd2_ghz = $&f"
  if abs(2*f/$fghz - 1) > 1e-3
    set broken = 1
  end
  if $broken = 0
    set highest = $fghz
  end
end
echo "highest_fin_ghz = $highest (0.35 V peak, from 2.2 GHz up)"
.endc
.end
