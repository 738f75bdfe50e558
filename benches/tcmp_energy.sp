tcmp energy per decision

.param vin_diff=10m vcm=0.5 tper=500n
.csparam vsup={vdd}

* supply and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} 250n 1n 1n 249n {tper})
Rclk clk_src clk 200

* inputs through the DAC source impedance
Vinp inp_src 0 {vcm+vin_diff/2}
Vinn inn_src 0 {vcm-vin_diff/2}
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Cdacp inp vss 1.46p
Cdacn inn vss 1.46p

Xdut inp inn clk outp outn vdd vss tcmp

* sequencer cell inputs as load
Cloadp outp vss 3f
Cloadn outn vss 3f

.ic v(inp)={vcm+vin_diff/2} v(inn)={vcm-vin_diff/2}

.control
set num_threads=1
save vdd#branch outp outn clk xdut.op xdut.on
tran 0.05n 1300n uic

* charge over the second full period, reset then decision
meas tran qdd integ vdd#branch from=750n to=1250n
meas tran tdec trig v(clk) val=0.6 rise=2 targ v(xdut.op) val=0.6 rise=2
meas tran outp_hi find v(outp) at=1240n
let energy = -qdd*vsup*1e15
let dec_ns = tdec*1e9
echo "energy_fj = $&energy"
echo "decision_ns = $&dec_ns"
.endc
.end
