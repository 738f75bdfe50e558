sampctl top-plate leakage through the first step

.include $ROOT/cells/dachalf.sp

* supplies and top-plate bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vvx vx_src 0 0.5
Rvx vx_src vx 100

* inputs at ground, so that no bottom plate moves when the drivers turn on
Vin in_src 0 0
Rin in_src vin 50

* samp from a logic cell, one sampling phase from 50 ns to 250 ns, tracking from the clock's rise
Vsamp samp_src 0 PULSE(0 {vdd_dig} 50n 0.5n 0.5n 200n 2u)
Rsamp samp_src samp 500
Vclk clk_src 0 PULSE(0 {vdd_dig} 150n 0.5n 0.5n 99.5n 2u)
Rclk clk_src clk 50
CWsamp samp vss 2f

* Hold DAC A's N top plate at -0.14 V, its level for an input at the bottom of the range
* while the first step is decided, from just after the drivers turn on.
Vtop top_src 0 PWL(0 0.5 256n 0.5 260n -0.14)
Rtop top_src top_an 10

* sampling control and boost networks
Xctl samp clk vx top_ap top_an top_bp top_bn trk drv_en drv_enb vlow vdd vss sampctl
Xbap vin gate_ap trk vlow vdd vss bootsw
Xban vin gate_an trk vlow vdd vss bootsw
Xbbp vin gate_bp trk vlow vdd vss bootsw
Xbbn vin gate_bn trk vlow vdd vss bootsw
CWtrk trk vss 5f

* four halves, every bottom plate driven to vss after sampling
Xap top_ap vin gate_ap drv_en drv_enb
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vref vdd vss dachalf
Xan top_an vin gate_an drv_en drv_enb
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vref vdd vss dachalf
Xbp top_bp vin gate_bp drv_en drv_enb
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vref vdd vss dachalf
Xbn top_bn vin gate_bn drv_en drv_enb
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vref vdd vss dachalf

* Add a 1 Tohm shunt on every node because the floating top plates stop the operating point.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save i(vtop) top_an xctl.ts
tran 0.1n 820n

* integrate the charge into the held top plate over one cycle
meas tran leak_charge integ i(vtop) from=300n to=800n
meas tran gate_level avg v(xctl.ts) from=300n to=800n

* One LSB is 3.086 mV on the 1.46 pF of a half, 4.506 fC.
let leak_lsb = abs(leak_charge) / (1.46e-12 * 3.086e-3)
let top_gate_mv = gate_level * 1e3
echo "leak_lsb = $&leak_lsb"
echo "top_gate_mv = $&top_gate_mv"
.endc
.end
