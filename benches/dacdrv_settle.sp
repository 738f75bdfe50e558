dacdrv settling of the largest sampled capacitor

.param lsb={2/648}
.csparam lsb={2/648}
.csparam vrefv={vref}
.csparam vsup={vdd}

* supplies and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10

* control from the core's bit inverter at 1.0 V, within vlow's range at slow, falling at 50 ns
* and rising at 300 ns
Vctl ctl_src 0 PULSE({vref} 0 50n 0.5n 0.5n 250n 1u)
Rctl ctl_src ctl 500
CWctl ctl vss 2f

* driver enabled at the same level, as after sampling
Ven en 0 {vref}
Venb enb 0 0
Xdrv ctl en enb bottom vref vdd vss dacdrv
CWbot bottom vss 2f

* 13.5 Cu on a half's top, the other 1.226 pF of the half to ground
XCbig top bottom cap_cmim w=12.439u l=12.439u
XCrest top vss cap_cmim w=28.535u l=28.535u
CWtop top vss 15f

* Add a 1 Tohm shunt on every node because the floating top plate stops the operating point.
.options method=gear reltol=1e-5 rshunt=1e12

.control
set num_threads=1
save ctl bottom vref
tran 0.1n 520n

* rise to vref after the falling control edge, fall to vss after the rising one
meas tran t_ctl_fall when v(ctl)=vrefv/2 fall=1
meas tran t_ctl_rise when v(ctl)=vrefv/2 rise=1
meas tran up_bottom find v(bottom) at=250.25n
meas tran up_vref find v(vref) at=250.25n
meas tran dn_bottom find v(bottom) at=500.25n
let up_level = vrefv - 0.1*lsb
let dn_level = 0.1*lsb
meas tran t_up when v(bottom)=$&up_level rise=1
meas tran t_dn when v(bottom)=$&dn_level fall=1

let residue_lsb = abs(up_bottom - up_vref)/lsb
if abs(dn_bottom)/lsb > residue_lsb
  let residue_lsb = abs(dn_bottom)/lsb
end
let settle_ns = (t_up - t_ctl_fall)*1e9
if (t_dn - t_ctl_rise)*1e9 > settle_ns
  let settle_ns = (t_dn - t_ctl_rise)*1e9
end
echo "residue_lsb = $&residue_lsb"
echo "settle_ns = $&settle_ns"
.endc
.end
