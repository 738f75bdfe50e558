samp_offset: top-plate step and drift after sampling
.include $ROOT/cells/dachalf.sp
.include $ROOT/cells/whirladc_core.sp
* Add a 1 Tohm shunt on every node, because the floating top plates stall the step control.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vdigv={vdd_dig}
.csparam vsup={vdd}
.csparam vrefv={vref}

* supplies, reference, clock and bias
Vvdd vdd_src 0 pwl(0 0 50n 0 250n {vdd})
Rvdd vdd_src vdd 1
Vref vref_src 0 pwl(0 0 50n 0 250n {vref})
Rref vref_src vref 50
Vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_src clk 50
Ibias ibias 0 pwl(0 0 50n 0 250n 0.5u)

* zero input at the common mode
Vinp vinp_src 0 pwl(0 0 50n 0 250n 0.5)
Vinn vinn_src 0 pwl(0 0 50n 0 250n 0.5)
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* one sampling cycle after ten idle cycles
* samp follows the clock's fall by 0.9 ns with 100 ps edges, as from the sequencer's buffer.
Vsamp samp_src 0 pwl(0 0 5500.9n 0 5501n {vdd_dig} 6000.9n {vdd_dig} 6001n 0)
Rsamp samp_src samp 500
CWsamp samp 0 2f

* controls held, comparators idle
* The pattern takes as much sampled capacitance up as down on every half, so the drivers share
* no charge onto the top plates. B8 goes low (-8 LSB), T4 takes three quarters up and one down
* (+8 LSB), the other groups two up and two down, and B16 stays held up. DAC B's B8 is tied low.
Vhi hi 0 pwl(0 0 50n 0 250n {vdd_dig})
Rat0 at0 hi 1k
Rat1 at1 hi 1k
Rat2 at2 0 1k
Rat3 at3 0 1k
Rat4 at4 hi 1k
Rat5 at5 hi 1k
Rat6 at6 0 1k
Rat7 at7 0 1k
Rat8 at8 hi 1k
Rat9 at9 hi 1k
Rat10 at10 0 1k
Rat11 at11 0 1k
Rat12 at12 hi 1k
Rat13 at13 hi 1k
Rat14 at14 hi 1k
Rat15 at15 0 1k
Rab0 ab0 0 1k
Rab1 ab1 0 1k
Rab2 ab2 0 1k
Rab3 ab3 0 1k
Rab4 ab4 0 1k
Rab5 ab5 hi 1k
Rbt0 bt0 hi 1k
Rbt1 bt1 hi 1k
Rbt2 bt2 0 1k
Rbt3 bt3 0 1k
Rbt4 bt4 hi 1k
Rbt5 bt5 hi 1k
Rbt6 bt6 0 1k
Rbt7 bt7 0 1k
Rbt8 bt8 hi 1k
Rbt9 bt9 hi 1k
Rbt10 bt10 0 1k
Rbt11 bt11 0 1k
Rbt12 bt12 hi 1k
Rbt13 bt13 hi 1k
Rbt14 bt14 hi 1k
Rbt15 bt15 0 1k
Ren_t en_t 0 1k
Ren_b en_b 0 1k
Ren_p en_p 0 1k

* converter core
Xcore vinp vinn vref ibias clk samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ d1 d2 db vdd 0 whirladc_core
Cd1 d1 0 3f
Cd2 d2 0 3f
Cdb db 0 3f

.tran 10n 10500n
.save v(xcore.top_ap) v(xcore.top_an) v(xcore.top_bp) v(xcore.top_bn) v(samp) v(xcore.trk)
+ v(xcore.xa_n.t1_0) v(xcore.xa_p.t1_0) v(xcore.xb_n.t1_0) v(xcore.xb_p.t1_0)
.control
run
let diff_a = v(xcore.top_an) - v(xcore.top_ap)
let diff_b = v(xcore.top_bn) - v(xcore.top_bp)
let common_a = (v(xcore.top_an) + v(xcore.top_ap)) / 2
let common_b = (v(xcore.top_bn) + v(xcore.top_bp)) / 2

* find the end of sampling
let t_end = -1
meas tran t_end when v(samp)=vdigv/2 fall=1
if t_end lt 0
  echo "samp_offset: samp never fell"
  quit 1
end
let t_track = -1
meas tran t_track when v(xcore.trk)=vsup/2 fall=1 from=$&t_end
if t_track lt 0
  echo "samp_offset: trk never fell after samp"
  quit 1
end

* read the top plates before and after they open
* Before is 1 ns ahead of samp's fall. After is 200 ns later, once every bottom plate is driven,
* and ahead of the clock's rise where the first decision would fall. Last is near the end of
* cycle 9. Open is just before the input switches start to open, for the record only.
let t_before = t_end - 1e-9
let t_after = t_end + 200e-9
let t_last = t_end + 4400e-9
let t_open = t_track - 0.2e-9
let unmeasured = -100
foreach level diff_a_before diff_b_before common_a_before common_b_before diff_a_after diff_b_after common_a_after common_b_after diff_a_last diff_b_last common_a_last common_b_last diff_a_open diff_b_open bottom_an bottom_ap bottom_bn bottom_bp
  let $level = unmeasured
end
meas tran diff_a_before find diff_a at=$&t_before
meas tran diff_b_before find diff_b at=$&t_before
meas tran common_a_before find common_a at=$&t_before
meas tran common_b_before find common_b at=$&t_before
meas tran diff_a_after find diff_a at=$&t_after
meas tran diff_b_after find diff_b at=$&t_after
meas tran common_a_after find common_a at=$&t_after
meas tran common_b_after find common_b at=$&t_after
meas tran diff_a_last find diff_a at=$&t_last
meas tran diff_b_last find diff_b at=$&t_last
meas tran common_a_last find common_a at=$&t_last
meas tran common_b_last find common_b at=$&t_last
meas tran diff_a_open find diff_a at=$&t_open
meas tran diff_b_open find diff_b at=$&t_open
meas tran bottom_an find v(xcore.xa_n.t1_0) at=$&t_after
meas tran bottom_ap find v(xcore.xa_p.t1_0) at=$&t_after
meas tran bottom_bn find v(xcore.xb_n.t1_0) at=$&t_after
meas tran bottom_bp find v(xcore.xb_p.t1_0) at=$&t_after
foreach level diff_a_before diff_b_before common_a_before common_b_before diff_a_after diff_b_after common_a_after common_b_after diff_a_last diff_b_last common_a_last common_b_last diff_a_open diff_b_open bottom_an bottom_ap bottom_bn bottom_bp
  if $level lt -10
    echo "samp_offset: $level was not measured"
    quit 1
  end
end

* check the sampled and driven states
if abs(diff_a_before) gt 5e-3 or abs(diff_b_before) gt 5e-3
  echo "samp_offset: the top plates differ by more than 5 mV before they open"
  quit 1
end
if abs(bottom_an - 0.5) lt 0.4 or abs(bottom_ap - 0.5) lt 0.4 or abs(bottom_bn - 0.5) lt 0.4 or abs(bottom_bp - 0.5) lt 0.4
  echo "samp_offset: the drivers did not take T1's bottom plates to a rail"
  quit 1
end

* report the step and the drift a cycle
* One LSB at the top plates is 2 V / 672, the input's 2 V / 648 scaled by a half's sampled
* 648 LSB over its 672 LSB.
let lsb_top = 2 / 672
let cycles = (t_last - t_after) / 500e-9
let a_offset_mv = (diff_a_after - diff_a_before) * 1e3
let b_offset_mv = (diff_b_after - diff_b_before) * 1e3
let a_offset_lsb = (diff_a_after - diff_a_before) / lsb_top
let b_offset_lsb = (diff_b_after - diff_b_before) / lsb_top
let a_cm_mv = (common_a_after - common_a_before) * 1e3
let b_cm_mv = (common_b_after - common_b_before) * 1e3
let a_drift_mv = (diff_a_last - diff_a_after) * 1e3 / cycles
let b_drift_mv = (diff_b_last - diff_b_after) * 1e3 / cycles
let a_drift_lsb = (diff_a_last - diff_a_after) / lsb_top / cycles
let b_drift_lsb = (diff_b_last - diff_b_after) / lsb_top / cycles
let a_cm_drift_mv = (common_a_last - common_a_after) * 1e3 / cycles
let b_cm_drift_mv = (common_b_last - common_b_after) * 1e3 / cycles
let a_open_mv = (diff_a_open - diff_a_before) * 1e3
let b_open_mv = (diff_b_open - diff_b_before) * 1e3
let vx_error_mv = (common_a_before - vrefv / 2) * 1e3
echo "a_offset_mv = $&a_offset_mv"
echo "b_offset_mv = $&b_offset_mv"
echo "a_offset_lsb = $&a_offset_lsb"
echo "b_offset_lsb = $&b_offset_lsb"
echo "a_cm_mv = $&a_cm_mv"
echo "b_cm_mv = $&b_cm_mv"
echo "a_drift_mv = $&a_drift_mv"
echo "b_drift_mv = $&b_drift_mv"
echo "a_drift_lsb = $&a_drift_lsb"
echo "b_drift_lsb = $&b_drift_lsb"
echo "a_cm_drift_mv = $&a_cm_drift_mv"
echo "b_cm_drift_mv = $&b_cm_drift_mv"
echo "a_open_mv = $&a_open_mv"
echo "b_open_mv = $&b_open_mv"
echo "vx_error_mv = $&vx_error_mv"
.endc
.end
