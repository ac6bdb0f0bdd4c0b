* wolquad bias testbench: start-up, enable, DC outputs and unit currents at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/bias.spice
.option num_threads=1

* supply ramps 0 to vdd in 1 us; en drops at 6 us and returns at 7 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvss vss 0 0
vvddl vddl 0 pwl(0 0 1u {vdd})
venin enin 0 pwl(0 0 6u 0 6.03u {vdd} 7u {vdd} 7.03u 0)

* en driver, a kit inverter on the ramping supply
xdrv_n en enin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xdrv_p en enin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

xdut en nb pb ipump vcas vb0 vb1 vb2 vmid vend vdd vss bias

* 2 pF stand-in for the gate load on nb
xcload nb vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* one unit mirror on each output into 0.9 V
xunb dnb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
vmnb dnb 0 0.9
xupb dpb pb vddl vddl sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
vmpb dpb 0 0.9
xuip dip ipump vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
vmip dip 0 0.9

* the filter's R1 (14 kOhm xhigh_po), read with 20 uA
xr1 r1a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=6.65
ir1 0 r1a 20u

.control
set num_threads=1
tran 2n 11u 0 10n

* settled, 5.9 us
meas tran nb_v find v(nb) at=5.9u
meas tran pb_v find v(pb) at=5.9u
meas tran ipump_v find v(ipump) at=5.9u
meas tran vcas_v find v(vcas) at=5.9u
meas tran vb2_v find v(vb2) at=5.9u
meas tran vb1_v find v(vb1) at=5.9u
meas tran vmid_v find v(vmid) at=5.9u
meas tran vb0_v find v(vb0) at=5.9u
meas tran vend_v find v(vend) at=5.9u
meas tran inb find i(vmnb) at=5.9u
meas tran ipb find i(vmpb) at=5.9u
meas tran iip find i(vmip) at=5.9u
meas tran vr1 find v(r1a) at=5.9u
meas tran idd find i(vvdd) at=5.9u
meas tran vdd_v find v(vdd) at=5.9u
let inb_ua = -inb*1e6
let ipb_ua = ipb*1e6
let iip_ua = -iip*1e6
let r1_kohm = vr1/20u/1e3
let icp_r1_mv = -iip*vr1/20u*1e3
let idd_ua = -idd*1e6
let power_uw = -idd*vdd_v*1e6
let icp_r1_per_v = icp_r1_mv/vdd_v
echo nb $&nb_v pb $&pb_v ipump $&ipump_v
echo vcas $&vcas_v vb2 $&vb2_v vb1 $&vb1_v vmid $&vmid_v vb0 $&vb0_v vend $&vend_v
echo unit_nb_ua $&inb_ua unit_pb_ua $&ipb_ua unit_ipump_ua $&iip_ua
echo r1_kohm $&r1_kohm icp_r1_mv $&icp_r1_mv icp_r1_mv_per_v $&icp_r1_per_v
echo idd_ua $&idd_ua power_uw $&power_uw

* start-up from the supply ramp, which ends at 1 us
meas tran su_nb90 when i(vmnb)=0.9*inb fall=1
meas tran su_nb99 when i(vmnb)=0.99*inb fall=1
meas tran su_ip99 when i(vmip)=0.99*iip fall=1
meas tran su_mid99 when v(vmid)=0.99*vmid_v rise=1
meas tran su_cas99 when v(vcas)=0.99*vcas_v rise=1
meas tran su_end99 when v(vend)=0.99*vend_v rise=1
let su_nb90_ns = su_nb90*1e9
let su_nb99_ns = su_nb99*1e9
let su_ip99_ns = su_ip99*1e9
let su_mid99_ns = su_mid99*1e9
let su_cas99_ns = su_cas99*1e9
let su_end99_ns = su_end99*1e9
echo ramp_ns nb90 $&su_nb90_ns nb99 $&su_nb99_ns ipump99 $&su_ip99_ns vmid99 $&su_mid99_ns vcas99 $&su_cas99_ns vend99 $&su_end99_ns

* powered down, 6.9 us
meas tran off_nb find v(nb) at=6.9u
meas tran off_pb find v(pb) at=6.9u
meas tran off_ip find v(ipump) at=6.9u
meas tran off_vmid find v(vmid) at=6.9u
meas tran off_idd find i(vvdd) at=6.9u
let off_pb_below_vdd = vdd_v - off_pb
let off_idd_na = -off_idd*1e9
echo off nb $&off_nb vdd-pb $&off_pb_below_vdd ipump $&off_ip vmid $&off_vmid idd_na $&off_idd_na

* restart, timed from the en edge
meas tran t_en when v(en)=0.5*vdd_v rise=1 td=6.5u
meas tran en_nb90 when i(vmnb)=0.9*inb fall=1 td=6.5u
meas tran en_nb99 when i(vmnb)=0.99*inb fall=1 td=6.5u
meas tran en_ip99 when i(vmip)=0.99*iip fall=1 td=6.5u
meas tran en_mid99 when v(vmid)=0.99*vmid_v rise=1 td=6.5u
meas tran en_cas99 when v(vcas)=0.99*vcas_v rise=1 td=6.5u
meas tran en_end99 when v(vend)=0.99*vend_v rise=1 td=6.5u
let en_nb90_ns = (en_nb90 - t_en)*1e9
let en_nb99_ns = (en_nb99 - t_en)*1e9
let en_ip99_ns = (en_ip99 - t_en)*1e9
let en_mid99_ns = (en_mid99 - t_en)*1e9
let en_cas99_ns = (en_cas99 - t_en)*1e9
let en_end99_ns = (en_end99 - t_en)*1e9
echo restart_ns nb90 $&en_nb90_ns nb99 $&en_nb99_ns ipump99 $&en_ip99_ns vmid99 $&en_mid99_ns vcas99 $&en_cas99_ns vend99 $&en_end99_ns
.endc
.end
