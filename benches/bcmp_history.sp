bcmp offset after a decision, by trim search

.param vdiff=0 vcm=0.5 vfirst=20m
.csparam vfirstv={vfirst}

* supplies, cmpgate on its own source
Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}
Vss vss 0 0
Ibias ibias vss 0.5u

* core clock pin, decisions at the rising edges at 250 ns and 750 ns
Vclk clk_src 0 PULSE(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_src clk 200

* enables from the sequencer, on 5 ns into the clock's low phase, as in cycle 5
Ven_t en_t_src 0 0
Ven_b en_b_src 0 PWL(0 0 5n 0 5.2n {vdd_dig})
Ven_p en_p_src 0 PWL(0 0 5n 0 5.2n {vdd_dig})
Ren_t en_t_src en_t 500
Ren_b en_b_src en_b 500
Ren_p en_p_src en_p 500

* top plates through the DAC's source impedance
* The first decision is forced by vfirst. The input then steps to vdiff 10 ns after the first
* edge, once the latch has decided, and settles for the second decision.
Vinp inp_src 0 PWL(0 {vcm+vfirst/2} 260n {vcm+vfirst/2} 270n {vcm+vdiff/2})
Vinn inn_src 0 PWL(0 {vcm-vfirst/2} 260n {vcm-vfirst/2} 270n {vcm-vdiff/2})
Rinp inp_src inp 20k
Rinn inn_src inn 20k
Cdacp inp vss 1.46p
Cdacn inn vss 1.46p

Xgate clk en_t en_b en_p clk_t clk_b pre_en vddg vss cmpgate
Xpre inp inn prep pren pre_en ibias vdd vss bpre
Xlatch prep pren clk_b outp outn vdd vss blatch

* sequencer cell inputs as load
Cloadp outp vss 3f
Cloadn outn vss 3f

.ic v(inp)={vcm+vfirst/2} v(inn)={vcm-vfirst/2}

.control
set num_threads=1
save outp outn

* check the forced first decision and the bracket ends
* The step is capped at 50 ps, as in bcmp_offset.
alterparam vdiff = -0.016
reset
tran 0.2n 800n 0 0.05n uic
meas tran first find v(outp) at=490n
meas tran dec_lo find v(outp) at=790n
set first = "$&first"
set dec_lo = "$&dec_lo"
alterparam vdiff = 0.016
reset
tran 0.2n 800n 0 0.05n uic
meas tran dec_hi find v(outp) at=790n
let forced = (($first gt 0.6) * (vfirstv gt 0)) + (($first lt 0.6) * (vfirstv lt 0))
if forced = 0
  echo "bcmp_history: the first decision did not follow vfirst"
  quit 1
end
let ends_ok = (dec_hi gt 0.6) * ($dec_lo lt 0.6)
if ends_ok = 0
  echo "bcmp_history: threshold outside +-16 mV"
  quit 1
end

* bisect to 0.031 mV in 10 steps
* The range covers a mismatch die's offset, about 4 mV at fast, with the memory on top.
set lo = -0.016
set hi = 0.016
let step = 0
set step = 0
while $step < 10
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  tran 0.2n 800n 0 0.05n uic
  meas tran dec find v(outp) at=790n
  if dec > 0.6
    set hi = $mid
  else
    set lo = $mid
  end
  echo "step $step: vdiff $mid V, outp $&dec V"
  let step = $step + 1
  set step = "$&step"
end

let offset = ($lo + $hi)/2*1e3
* stop on a search that ended at its range limit
let edge = 0.016 - 0.032/1024
if abs(($lo + $hi)/2) gt edge
  echo "bcmp_history: search ended at $&offset mV, the end of its range"
  quit 1
end
echo "offset_mv = $&offset"
.endc
.end
