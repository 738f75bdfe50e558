tcmp input offset by trim search

.param vdiff=0 vcm=0.5

* supply and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 200n 400n)
Rclk clk_src clk 200

* inputs through the DAC source impedance
Vinp inp_src 0 {vcm+vdiff/2}
Vinn inn_src 0 {vcm-vdiff/2}
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Cdacp inp vss 1.46p
Cdacn inn vss 1.46p

Xdut inp inn clk outp outn vdd vss tcmp

* sequencer cell inputs as load
Cloadp outp vss 3f
Cloadn outn vss 3f

.ic v(inp)={vcm+vdiff/2} v(inn)={vcm-vdiff/2}

.control
set num_threads=1
save outp outn

* check that the bracket ends decide opposite ways
alterparam vdiff = -0.08
reset
tran 0.1n 80n uic
meas tran dec_lo find v(outp) at=79n
set dec_lo = "$&dec_lo"
alterparam vdiff = 0.08
reset
tran 0.1n 80n uic
meas tran dec_hi find v(outp) at=79n
let ends_ok = (dec_hi gt 0.6) * ($dec_lo lt 0.6)
if ends_ok = 0
  echo "tcmp_offset: threshold outside +-80 mV"
  quit 1
end

* bisect to 0.08 mV in 11 steps
* Each tran opens a new plot, so the bracket is carried in variables.
set lo = -0.08
set hi = 0.08
let step = 0
set step = 0
while $step < 11
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  tran 0.1n 80n uic
  meas tran dec find v(outp) at=79n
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
let edge = 0.08 - 0.16/2048
if abs(($lo + $hi)/2) gt edge
  echo "tcmp_offset: search ended at $&offset mV, the end of its range"
  quit 1
end
echo "offset_mv = $&offset"
.endc
.end
