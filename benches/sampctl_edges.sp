sampctl phase order at the samp edges

.include $ROOT/cells/dachalf.sp
.csparam vsup={vdd}
.csparam vdig={vdd_dig}

* supplies, reference and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vvx vx_src 0 0.5
Rvx vx_src vx 100

* inputs near the rails, so the two halves bound the bus swing
Vinp inp_src 0 0.95
Rinp inp_src vinp 50
Vinn inn_src 0 0.05
Rinn inn_src vinn 50

* clock falls at 50 ns and 550 ns, samp follows each fall by 0.5 ns as from the sequencer
Vclk clk_src 0 PULSE({vdd_dig} 0 49.5n 0.5n 0.5n 249.5n 500n)
Rclk clk_src clk 50
Vsamp samp_src 0 PULSE(0 {vdd_dig} 50n 0.5n 0.5n 500n 2u)
Rsamp samp_src samp 500
CWsamp samp vss 2f

* sampling control and boost networks
Xctl samp clk vx top_ap top_an top_bp top_bn trk drv_en drv_enb vlow vdd vss sampctl
Xbap vinp gate_ap trk vlow vdd vss bootsw
Xban vinn gate_an trk vlow vdd vss bootsw
Xbbp vinp gate_bp trk vlow vdd vss bootsw
Xbbn vinn gate_bn trk vlow vdd vss bootsw
CWtrk trk vss 5f

* four halves, P bottoms driven to vref and N to vss
Xap top_ap vinp gate_ap drv_en drv_enb
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vref vdd vss dachalf
Xan top_an vinn gate_an drv_en drv_enb
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vref vdd vss dachalf
Xbp top_bp vinp gate_bp drv_en drv_enb
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vref vdd vss dachalf
Xbn top_bn vinn gate_bn drv_en drv_enb
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vref vdd vss dachalf

* Add a 1 Tohm shunt on every node because the floating top plates stop the operating point.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save samp clk gate_ap gate_an xctl.ts drv_en drv_enb i(vdd) top_ap
tran 0.05n 650n

* falling samp: top off, bus off, bus low, driver on
meas tran t_top_off when v(xctl.ts)=0.75 fall=1 td=500n
meas tran t_off_p when v(gate_ap)=1.55 fall=1 td=500n
meas tran t_off_n when v(gate_an)=0.65 fall=1 td=500n
meas tran t_low_p when v(gate_ap)=0.2 fall=1 td=500n
meas tran t_low_n when v(gate_an)=0.2 fall=1 td=500n
meas tran t_en_on when v(drv_en)=0.2 rise=1 td=500n
meas tran t_enb_on when v(drv_enb)=0.8 fall=1 td=500n
meas tran t_samp_fall when v(samp)=vdig/2 fall=1 td=500n
meas tran t_en_half when v(drv_en)=vsup/2 rise=1 td=500n
meas tran t_enb_half when v(drv_enb)=vsup/2 fall=1 td=500n

* rising samp: top on, then at the clock's rise driver off and bus on
meas tran t_top_full when v(xctl.ts)=0.5+0.5*vsup rise=1 td=20n
meas tran t_en_off when v(drv_en)=0.2 fall=1 td=20n
meas tran t_enb_off when v(drv_enb)=0.8 rise=1 td=20n
meas tran t_on_p when v(gate_ap)=0.2 rise=1 td=20n
meas tran t_on_n when v(gate_an)=0.2 rise=1 td=20n

* supply energy of one sampling period
meas tran q_dd integ i(vdd) from=30n to=640n

* take the conservative edge of each pair
let t_off = t_off_p
if t_off_n < t_off
  let t_off = t_off_n
end
let t_low = t_low_p
if t_low_n > t_low
  let t_low = t_low_n
end
let t_on_drv = t_en_on
if t_enb_on < t_on_drv
  let t_on_drv = t_enb_on
end
let t_half = t_en_half
if t_enb_half > t_half
  let t_half = t_enb_half
end
let t_off_drv = t_en_off
if t_enb_off > t_off_drv
  let t_off_drv = t_enb_off
end
let t_on = t_on_p
if t_on_n < t_on
  let t_on = t_on_n
end

let top_to_switch_ns = (t_off - t_top_off)*1e9
let switch_to_driver_ns = (t_on_drv - t_low)*1e9
let samp_to_driver_ns = (t_half - t_samp_fall)*1e9
let driver_to_switch_ns = (t_on - t_off_drv)*1e9
let top_to_driver_ns = (t_off_drv - t_top_full)*1e9
let samp_energy_pj = -q_dd*vsup*1e12
echo "top_to_switch_ns = $&top_to_switch_ns"
echo "switch_to_driver_ns = $&switch_to_driver_ns"
echo "samp_to_driver_ns = $&samp_to_driver_ns"
echo "driver_to_switch_ns = $&driver_to_switch_ns"
echo "top_to_driver_ns = $&top_to_driver_ns"
echo "samp_energy_pj = $&samp_energy_pj"
.endc
.end
