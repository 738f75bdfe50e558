vxgen settling from power-up and ripple under sampling

* The four top plates start at 0 V with their bottom plates. Each bottom plate steps to the
* next sampled input when samp rises, P halves alternating 0.95 V and 0.05 V and N halves
* opposite, so the tops reach vx displaced by the input change as in the converter. A common
* mode step of the tops is not applied.

.csparam vrefv={vref}
.csparam vsup={vdd}

* supplies and reference rise over 1 us
Vdd vdd_src 0 PWL(0 0 1u {vdd})
Rdd vdd_src vdd 1
Vddc vddc_src 0 PWL(0 0 1u {vdd})
Rddc vddc_src vddc 1
Vss vss 0 0
Vref vref_src 0 PWL(0 0 1u {vref})
Rref vref_src vref 10

* 2 MHz clock, falling edges at 250 ns plus whole periods
Vclk clk_src 0 PULSE(0 {vdd_dig} 0 1n 1n 249n 500n)
Rclk clk_src clk 200
CWclk clk vss 2f

* reset for ten cycles after the supplies, then one sampling cycle every conversion
Vsamp samp_src 0 PULSE(0 {vdd_dig} 6.25u 0.5n 0.5n 500n 5u)
Rsamp samp_src samp 500

Xvx vref vx clk vdd vss vxgen
Xctl samp clk vx top_ap top_an top_bp top_bn trk drv_en drv_enb vlow vddc vss sampctl
Ctrk trk vss 10f
Cen drv_en vss 100f
Cenb drv_enb vss 100f

* four halves as 1.46 pF each, bottoms at mid-scale when samp rises and at the sampled input
* when the clock rises
Vbp bp_src 0 PWL(0 0 6.25u 0 6.26u 0.5 6.5u 0.5 6.51u 0.95 11.25u 0.95 11.26u 0.5 11.5u 0.5 11.51u 0.05
+ 16.25u 0.05 16.26u 0.5 16.5u 0.5 16.51u 0.95)
Vbn bn_src 0 PWL(0 0 6.25u 0 6.26u 0.5 6.5u 0.5 6.51u 0.05 11.25u 0.05 11.26u 0.5 11.5u 0.5 11.51u 0.95
+ 16.25u 0.95 16.26u 0.5 16.5u 0.5 16.51u 0.05)
Rbap bp_src bot_ap 1k
Rbbp bp_src bot_bp 1k
Rban bn_src bot_an 1k
Rbbn bn_src bot_bn 1k
XCap top_ap bot_ap cap_cmim w=31.145u l=31.145u
XCan top_an bot_an cap_cmim w=31.145u l=31.145u
XCbp top_bp bot_bp cap_cmim w=31.145u l=31.145u
XCbn top_bn bot_bn cap_cmim w=31.145u l=31.145u

* Add a 1 Tohm shunt on every node because the floating top plates stop the operating point.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save vx vref i(vdd) i(vref) top_ap top_an
tran 1n 17u uic

* error ten cycles after the supplies, just before the first sample
meas tran vx_reset find v(vx) at=6.24u
meas tran vref_reset find v(vref) at=6.24u

* disturbance when the tops connect, ripple over the last 200 ns of each sampling cycle
meas tran vx_max max v(vx) from=6.25u to=17u
meas tran vx_min min v(vx) from=6.25u to=17u
meas tran vx_max1 max v(vx) from=6.55u to=6.75u
meas tran vx_min1 min v(vx) from=6.55u to=6.75u
meas tran vx_max2 max v(vx) from=11.55u to=11.75u
meas tran vx_min2 min v(vx) from=11.55u to=11.75u
meas tran vx_max3 max v(vx) from=16.55u to=16.75u
meas tran vx_min3 min v(vx) from=16.55u to=16.75u
meas tran vx_s1 find v(vx) at=6.75u
meas tran vx_s2 find v(vx) at=11.75u
meas tran vx_s3 find v(vx) at=16.75u

* supply and reference power over one whole conversion
meas tran q_dd integ i(vdd) from=11.25u to=16.25u
meas tran q_ref integ i(vref) from=11.25u to=16.25u

let vx_error_mv = abs(vx_reset - vref_reset/2)*1e3
let vx_disturb_mv = (vx_max - vx_min)*1e3
let late_max = vx_max1
let late_min = vx_min1
if vx_max2 > late_max
  let late_max = vx_max2
end
if vx_max3 > late_max
  let late_max = vx_max3
end
if vx_min2 < late_min
  let late_min = vx_min2
end
if vx_min3 < late_min
  let late_min = vx_min3
end
let vx_ripple_mv = (late_max - late_min)*1e3
let vx_sample_error_mv = abs(vx_s1 - vrefv/2)*1e3
if abs(vx_s2 - vrefv/2)*1e3 > vx_sample_error_mv
  let vx_sample_error_mv = abs(vx_s2 - vrefv/2)*1e3
end
if abs(vx_s3 - vrefv/2)*1e3 > vx_sample_error_mv
  let vx_sample_error_mv = abs(vx_s3 - vrefv/2)*1e3
end
let vx_power_uw = -(q_dd*vsup + q_ref*vrefv)/5e-6*1e6
echo "vx_error_mv = $&vx_error_mv"
echo "vx_ripple_mv = $&vx_ripple_mv"
echo "vx_disturb_mv = $&vx_disturb_mv"
echo "vx_sample_error_mv = $&vx_sample_error_mv"
echo "vx_power_uw = $&vx_power_uw"
.endc
.end
