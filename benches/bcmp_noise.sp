bcmp input-referred noise estimate from .noise

* ngspice has no periodic noise analysis, so noise_mv is an estimate. blatch is taken at a
* saturated integration point at bpre's output common mode, and its input-referred density is
* integrated over the noise band of its integration time. bpre's output noise over the same
* band, divided by its gain, is added in power. See the comparator noise note for the method.

.param vlcm=0.3 vclk=0 vhold=0 rhold=1e15
.csparam vsup={vdd}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias ibias vss 0.5u
Ven en_src 0 {vdd}
Ren en_src en 500

* preamplifier with blatch as its load, latch in reset
* Inputs come straight from noiseless sources.
Vinp inp 0 DC 0.5 AC 1
Vinn inn 0 DC 0.5
Vclk0 clk0 0 0
Vddp vddp 0 {vdd}
Xpre inp inn prep pren en ibias vddp vss bpre
Xload prep pren clk0 lp ln vdd vss blatch

* latch alone at the preamplifier's output common mode
Vclk clk_src 0 DC {vclk} PULSE(0 {vdd} 20n 1n 1n 200n 400n)
Rclk clk_src clk 200
Vlp linp 0 DC {vlcm} AC 1
Vln linn 0 DC {vlcm}
Xlatch linp linn clk outp outn vdd vss blatch

* sequencer cell inputs as load
Cloadp outp vss 3f
Cloadn outn vss 3f
Cloadlp lp vss 3f
Cloadln ln vss 3f

* drain hold for the latch's noise point
* The inductors pin the pair's drains at vhold for the operating point and are open at the
* noise frequencies, so the drains keep their own load. rhold is 1e15 (open) in the transient.
Vhold hold 0 {vhold}
Rholdn hold holdn {rhold} noisy=0
Rholdp hold holdp {rhold} noisy=0
Lholdn holdn xlatch.sn 1
Lholdp holdp xlatch.sp 1

* replicas of the latch's input device and NMOS
* Extraction renumbers the cell's devices, so the pair's current, gm, Vdsat and the NMOS
* threshold are read from bench copies whose terminals follow the cell's own nets.
Erep_d rep_d 0 xlatch.sn 0 1
Erep_g rep_g 0 linp 0 1
Erep_s rep_s 0 xlatch.tail 0 1
XMrep_in rep_d rep_g rep_s vdd sg13_lv_pmos w=1u l=0.2u ng=1   ; as blatch's XMin1
Erep_nd rep_nd 0 xlatch.on 0 1
Erep_ng rep_ng 0 xlatch.op 0 1
XMrep_ln rep_nd rep_ng 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1   ; as blatch's XMln1

.control
set num_threads=1
let margin = 0.02

* find the preamplifier output common mode and gain
echo "bcmp_noise: preamplifier operating point"
op
let cm = v(prep)
set cm = "$&cm"
let isup = -i(vddp)*1e6
set isup = "$&isup"
ac lin 1 1k 1k
let g = mag(v(prep) - v(pren))
set gain = "$&g"
echo "pre_cm_v = $cm"
echo "pre_supply_ua = $isup"
echo "gain = $gain"

* time the latch's integration from its clock edge at that common mode
echo "bcmp_noise: latch transient for tint"
alterparam vlcm = $cm
reset
save xlatch.ckb xlatch.op xlatch.on @n.xmrep_in.nsg13_lv_pmos[ids] @n.xmrep_in.nsg13_lv_pmos[gm] @n.xmrep_in.nsg13_lv_pmos[vds] @n.xmrep_in.nsg13_lv_pmos[vdss] @n.xmrep_ln.nsg13_lv_nmos[vth]
tran 0.005n 40n
let half = vsup/2
meas tran tedge when v(xlatch.ckb)=$&half fall=1
meas tran vthn find @n.xmrep_ln.nsg13_lv_nmos[vth] at=tedge
let ipair = @n.xmrep_in.nsg13_lv_pmos[ids]
let gpair = @n.xmrep_in.nsg13_lv_pmos[gm]
let excess = @n.xmrep_in.nsg13_lv_pmos[vds] - @n.xmrep_in.nsg13_lv_pmos[vdss]

* end at the first of the NMOS pair's threshold and the pair leaving saturation
* A balanced latch can settle with its nodes under the NMOS threshold, so that crossing may
* never come. The scan below finds whichever comes first without a failing measure.
* Either latch node may rise first, so the higher of the two ends the window.
let vop = (v(xlatch.op) + v(xlatch.on) + abs(v(xlatch.op) - v(xlatch.on)))/2
let tend = 0
let k = 0
while k < length(time)
  if time[k] gt tedge
    if vop[k] ge vthn
      let tend = time[k]
      break
    end
    if excess[k] le 0
      let tend = time[k]
      break
    end
  end
  let k = k + 1
end
if tend le tedge
  echo "bcmp_noise: end of integration not found"
  quit 1
end
let tint = tend - tedge
meas tran iint avg ipair from=tedge to=tend
meas tran gint avg gpair from=tedge to=tend
let latch_tint_ns = tint*1e9
let vthn_v = vthn
let int_pair_ua = iint*1e6
let int_gm_us = gint*1e6
echo "latch_tint_ns = $&latch_tint_ns"
echo "vthn_v = $&vthn_v"
echo "int_pair_ua = $&int_pair_ua"
echo "int_gm_us = $&int_gm_us"

* keep the transient's figures as strings, since the next plots do not see its vectors
set tint_s = "$&tint"
set vthn_s = "$&vthn_v"
set gint_s = "$&int_gm_us"

* find the last integration state, pair saturated and latch not yet taken over
echo "bcmp_noise: latch drain sweep with the clock high"
let vsx = vsup
alterparam vclk = $&vsx
alterparam rhold = 1
reset
save hold xlatch.op xlatch.on @n.xmrep_in.nsg13_lv_pmos[vds] @n.xmrep_in.nsg13_lv_pmos[vdss]
dc vhold 0 $&vsx 0.01
let vlatch = (v(xlatch.op) + v(xlatch.on) + abs(v(xlatch.op) - v(xlatch.on)))/2
let excess = @n.xmrep_in.nsg13_lv_pmos[vds] - @n.xmrep_in.nsg13_lv_pmos[vdss]
let sweep = v(hold)
let pick = -1
let k = 0
while k < length(sweep)
  if excess[k] ge margin
    if vlatch[k] lt $vthn_s
      let pick = sweep[k]
    end
  end
  let k = k + 1
end
if pick lt 0
  echo "bcmp_noise: no saturated drain level found"
  quit 1
end
let hold_v = pick
echo "hold_v = $&hold_v"

* operating point at that level
alterparam vhold = $&pick
reset
op
let pt_pair_ua = @n.xmrep_in.nsg13_lv_pmos[ids]*1e6
let pt_gm_us = @n.xmrep_in.nsg13_lv_pmos[gm]*1e6
let pt_vds_v = @n.xmrep_in.nsg13_lv_pmos[vds]
let pt_vdsat_v = @n.xmrep_in.nsg13_lv_pmos[vdss]
let pt_op_v = v(xlatch.op)
echo "pt_pair_ua = $&pt_pair_ua"
echo "pt_gm_us = $&pt_gm_us"
echo "pt_vds_v = $&pt_vds_v"
echo "pt_vdsat_v = $&pt_vdsat_v"
echo "pt_op_v = $&pt_op_v"

* widen the band where the point's gm exceeds the window average
* The integrator's gain is the pair's gm integrated over tint, so a point gm above the window
* average would overstate it. The band is scaled up by that ratio and never narrowed.
let widen = pt_gm_us/$gint_s
if widen lt 1
  let widen = 1
end
let fband = widen/(2*$tint_s)
set fband = "$&fband"
echo "band_widen = $&widen"

* start a whole number of decades below the band edge, between 100 Hz and 1 kHz
* The noise sweep stops at the last grid point under its stop frequency, so the grid is
* anchored on the band edge.
let fstart = fband/10^ceil(log10(fband/1e3))
set fstart = "$&fstart"

* latch noise at that point, over the band
echo "bcmp_noise: latch noise from $fstart Hz to $fband Hz"
noise v(xlatch.sn, xlatch.sp) vlp dec 20 $fstart $fband
* The plot left current holds the integrated totals, rms in volts.
let latch_mv = inoise_total*1e3
set latch_mv = "$&latch_mv"
echo "latch_noise_mv = $latch_mv"

* preamplifier noise over the same band
* The latch integrates its input over the same window, so the preamplifier's output noise
* counts over the same band.
echo "bcmp_noise: preamplifier noise from $fstart Hz to $fband Hz"
noise v(prep, pren) vinp dec 20 $fstart $fband
let pre_mv = onoise_total/$gain*1e3
echo "pre_noise_mv = $&pre_mv"
let noise_mv = sqrt(pre_mv^2 + ($latch_mv/$gain)^2)
let band_mhz = $fband/1e6
echo "band_mhz = $&band_mhz"
echo "noise_mv = $&noise_mv"
.endc
.end
