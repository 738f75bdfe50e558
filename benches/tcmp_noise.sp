tcmp input-referred noise estimate from .noise

* ngspice has no periodic noise analysis, so noise_mv is an estimate. The input-referred
* density from .noise at a saturated integration point is integrated from 1 kHz to
* 1/(2 tint), the noise bandwidth of an integrator that runs for tint. See the comparator
* noise note for the method.

.param vcm=0.5 vclk=0 vhold=0 rhold=1e15
.csparam vsup={vdd}

* supply and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 DC {vclk} PULSE(0 {vdd} 20n 1n 1n 200n 400n)
Rclk clk_src clk 200

* inputs from noiseless sources
Vinp inp 0 DC {vcm} AC 1
Vinn inn 0 DC {vcm}

Xdut inp inn clk outp outn vdd vss tcmp

* sequencer cell inputs as load
Cloadp outp vss 3f
Cloadn outn vss 3f

* drain hold for the noise point
* The inductors pin the pair's drains at vhold for the operating point and are open at the
* noise frequencies, so the drains keep their own load. rhold is 1e15 (open) in the transient.
Vhold hold 0 {vhold}
Rholdn hold holdn {rhold} noisy=0
Rholdp hold holdp {rhold} noisy=0
Lholdn holdn xdut.sn 1
Lholdp holdp xdut.sp 1

* replicas of the input device and the latch NMOS
* Extraction renumbers the cell's devices, so the pair's current, gm, Vdsat and the NMOS
* threshold are read from bench copies whose terminals follow the cell's own nets.
Erep_d rep_d 0 xdut.sn 0 1
Erep_g rep_g 0 inp 0 1
Erep_s rep_s 0 xdut.tail 0 1
XMrep_in rep_d rep_g rep_s vdd sg13_lv_pmos w=1.5u l=0.4u ng=1   ; as tcmp's XMin1
Erep_nd rep_nd 0 xdut.on 0 1
Erep_ng rep_ng 0 xdut.op 0 1
XMrep_ln rep_nd rep_ng 0 0 sg13_lv_nmos w=1u l=0.3u ng=1   ; as tcmp's XMln1

.control
set num_threads=1
let margin = 0.02
save xdut.ckb xdut.op xdut.on @n.xmrep_in.nsg13_lv_pmos[ids] @n.xmrep_in.nsg13_lv_pmos[vds] @n.xmrep_in.nsg13_lv_pmos[vdss] @n.xmrep_in.nsg13_lv_pmos[gm] @n.xmrep_ln.nsg13_lv_nmos[vth]

* time the integration from the cell's clock edge
* Run to 80 ns, well past the window's end, which falls near 39 ns at slow.
echo "tcmp_noise: transient for tint"
tran 0.01n 80n
let half = vsup/2
meas tran tedge when v(xdut.ckb)=$&half fall=1
meas tran vthn find @n.xmrep_ln.nsg13_lv_nmos[vth] at=tedge
let ipair = @n.xmrep_in.nsg13_lv_pmos[ids]
let gpair = @n.xmrep_in.nsg13_lv_pmos[gm]
let excess = @n.xmrep_in.nsg13_lv_pmos[vds] - @n.xmrep_in.nsg13_lv_pmos[vdss]

* end at the first of the NMOS pair's threshold and the pair leaving saturation
* A balanced latch can settle with its nodes under the NMOS threshold, so that crossing may
* never come. The scan below finds whichever comes first without a failing measure.
* Either latch node may rise first, so the higher of the two ends the window.
let vop = (v(xdut.op) + v(xdut.on) + abs(v(xdut.op) - v(xdut.on)))/2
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
  echo "tcmp_noise: end of integration not found"
  quit 1
end
let tint = tend - tedge
meas tran iint avg ipair from=tedge to=tend
meas tran gint avg gpair from=tedge to=tend
if tint le 0
  echo "tcmp_noise: integration time not measured"
  quit 1
end
let tint_ns = tint*1e9
let vthn_v = vthn
let int_pair_ua = iint*1e6
let int_gm_us = gint*1e6
echo "tint_ns = $&tint_ns"
echo "vthn_v = $&vthn_v"
echo "int_pair_ua = $&int_pair_ua"
echo "int_gm_us = $&int_gm_us"

* keep the transient's figures as strings, since the next plots do not see its vectors
set tint_s = "$&tint"
set vthn_s = "$&vthn_v"
set gint_s = "$&int_gm_us"

* find the last integration state, pair saturated and latch not yet taken over
echo "tcmp_noise: drain sweep with the clock high"
let vsx = vsup
alterparam vclk = $&vsx
alterparam rhold = 1
reset
save hold xdut.op xdut.on @n.xmrep_in.nsg13_lv_pmos[vds] @n.xmrep_in.nsg13_lv_pmos[vdss]
dc vhold 0 $&vsx 0.01
let vlatch = (v(xdut.op) + v(xdut.on) + abs(v(xdut.op) - v(xdut.on)))/2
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
  echo "tcmp_noise: no saturated drain level found"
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
let pt_op_v = v(xdut.op)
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

* start a whole number of decades below the band edge, between 100 Hz and 1 kHz
* The noise sweep stops at the last grid point under its stop frequency, so the grid is
* anchored on the band edge.
let fstart = fband/10^ceil(log10(fband/1e3))
set fstart = "$&fstart"
echo "band_widen = $&widen"

* noise density at that point, integrated over the band
echo "tcmp_noise: noise from $fstart Hz to $fband Hz"
noise v(xdut.sn, xdut.sp) vinp dec 20 $fstart $fband
* The plot left current holds the integrated totals, rms in volts.
let noise_mv = inoise_total*1e3
let band_mhz = $fband/1e6
echo "band_mhz = $&band_mhz"
echo "noise_mv = $&noise_mv"
.endc
.end
