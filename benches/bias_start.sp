* meiri-quadlock bias_cgm start-up from supply ramps of 10 ps, 1 ns and 1 us
* the settled values come from the operating point started near the running state (.nodeset),
* so that a bias that cannot start is compared with the running state and fails
Vdd vdd 0 dc {vdd} pwl(0 0 10p {vdd})
Xb vdd 0 vdd vbn vbp vbias vmid bias_cgm
* the wire from the bias to its farthest load (the ring's tails and the detector)
Cw_vmid vmid 0 {cwire}
Cw_vbn vbn 0 {cwire}
* probes: 2-fin mirrors of vbn at Vds = vdd/2 and 0.15 V, on their own drain supplies
Vdm dm 0 {vdd/2}
Nm dm vbn 0 0 nmos_lvt nfin=2
Vdl dl 0 0.15
Nl dl vbn 0 0 nmos_lvt nfin=2
.nodeset v(vbn)=0.34 v(vbp)=0.36 v(vbias)=0.34 v(vmid)=0.35
.option method=trap
.control
op
let ibias = -i(vdm)*1e6
let ibias015 = -i(vdl)*1e6
let pbias = -i(vdd)*v(vdd)*1e3
set vdd0 = $&v(vdd)
set ref_vbn = $&v(vbn)
set ref_vbp = $&v(vbp)
set ref_vmid = $&v(vmid)
set ibias_s = $&ibias
set ibias015_s = $&ibias015
set pbias_s = $&pbias
set ok_s = 1
* the runs start from the operating point at 0 V supply (dc value 0): every node at 0 V
alter @vdd[dc] = 0
* ramp 10p, run 600n
alter @vdd[pwl] = [ 0 0 10p $vdd0 ]
tran 20p 600n
meas tran r1_vbn_a find v(vbn) at=500n
meas tran r1_vbn_b find v(vbn) at=599.9n
meas tran r1_vbp_a find v(vbp) at=500n
meas tran r1_vbp_b find v(vbp) at=599.9n
meas tran r1_vmid_a find v(vmid) at=500n
meas tran r1_vmid_b find v(vmid) at=599.9n
let c_run = abs(r1_vbn_a/$ref_vbn - 1) le 0.02 and abs(r1_vbn_b/$ref_vbn - 1) le 0.02 and abs(r1_vbp_a/$ref_vbp - 1) le 0.02 and abs(r1_vbp_b/$ref_vbp - 1) le 0.02 and abs(r1_vmid_a/$ref_vmid - 1) le 0.02 and abs(r1_vmid_b/$ref_vmid - 1) le 0.02
let c_all = $ok_s and c_run
set ok_s = $&c_all
* ramp 1n, run 600n
alter @vdd[pwl] = [ 0 0 1n $vdd0 ]
tran 20p 600n
meas tran r2_vbn_a find v(vbn) at=500n
meas tran r2_vbn_b find v(vbn) at=599.9n
meas tran r2_vbp_a find v(vbp) at=500n
meas tran r2_vbp_b find v(vbp) at=599.9n
meas tran r2_vmid_a find v(vmid) at=500n
meas tran r2_vmid_b find v(vmid) at=599.9n
let c_run = abs(r2_vbn_a/$ref_vbn - 1) le 0.02 and abs(r2_vbn_b/$ref_vbn - 1) le 0.02 and abs(r2_vbp_a/$ref_vbp - 1) le 0.02 and abs(r2_vbp_b/$ref_vbp - 1) le 0.02 and abs(r2_vmid_a/$ref_vmid - 1) le 0.02 and abs(r2_vmid_b/$ref_vmid - 1) le 0.02
let c_all = $ok_s and c_run
set ok_s = $&c_all
* ramp 1u, run 1.6u
alter @vdd[pwl] = [ 0 0 1u $vdd0 ]
tran 20p 1.6u
meas tran r3_vbn_a find v(vbn) at=1.5u
meas tran r3_vbn_b find v(vbn) at=1.5999u
meas tran r3_vbp_a find v(vbp) at=1.5u
meas tran r3_vbp_b find v(vbp) at=1.5999u
meas tran r3_vmid_a find v(vmid) at=1.5u
meas tran r3_vmid_b find v(vmid) at=1.5999u
let c_run = abs(r3_vbn_a/$ref_vbn - 1) le 0.02 and abs(r3_vbn_b/$ref_vbn - 1) le 0.02 and abs(r3_vbp_a/$ref_vbp - 1) le 0.02 and abs(r3_vbp_b/$ref_vbp - 1) le 0.02 and abs(r3_vmid_a/$ref_vmid - 1) le 0.02 and abs(r3_vmid_b/$ref_vmid - 1) le 0.02
let c_all = $ok_s and c_run
set ok_s = $&c_all
echo "start_ok = $ok_s"
echo "ibias_ua = $ibias_s"
echo "ibias015_ua = $ibias015_s"
echo "bias_power_mw = $pbias_s"
rusage time
.endc
.end
