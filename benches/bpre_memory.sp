bpre memory at the clock edge after its start and after an 8-LSB opposite step

.param vcm=0.5 lsb=3.086m
.csparam vsup={vdd}
.csparam lsbv={lsb}

* supplies, cmpgate on its own source
Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}
Vss vss 0 0
Ibias ibias vss 0.5u

* core clock pin, falling at every multiple of 500 ns
Vclk clk_src 0 PULSE(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_src clk 200

* enables from the sequencer, on from the falling edge at 500 ns (cycle 5)
Ven_t en_t_src 0 0
Ven_b en_b_src 0 PWL(0 0 505n 0 505.2n {vdd_dig})
Ven_p en_p_src 0 PWL(0 0 505n 0 505.2n {vdd_dig})
Ren_t en_t_src en_t 500
Ren_b en_b_src en_b 500
Ren_p en_p_src en_p 500

* DAC residue, moved 5 ns after each falling edge
* -7.5 LSB while off, then +0.5 from cycle 5, -7.5, +0.5, +7.5, -0.5
Vdif dif 0 PWL(0 {-7.5*lsb} 505n {-7.5*lsb} 506n {0.5*lsb} 2005n {0.5*lsb} 2006n {-7.5*lsb}
+ 3005n {-7.5*lsb} 3006n {0.5*lsb} 3505n {0.5*lsb} 3506n {7.5*lsb} 4505n {7.5*lsb} 4506n {-0.5*lsb})
Einp inp_src 0 VOL = '{vcm} + v(dif)/2'
Einn inn_src 0 VOL = '{vcm} - v(dif)/2'

* top plates through the DAC's source impedance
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

.ic v(inp)={vcm-3.75*lsb} v(inn)={vcm+3.75*lsb}

.control
set num_threads=1
save prep pren outp outn vdd#branch
tran 0.2n 6000n uic

* sample the preamplifier output 1 ns before each rising edge
let dpre = v(prep) - v(pren)
meas tran v_start find dpre at=749n
meas tran v_plus find dpre at=1749n
meas tran v_minus find dpre at=2749n
meas tran v_up find dpre at=3249n
meas tran v_plus7 find dpre at=4249n
meas tran v_down find dpre at=4749n
meas tran v_minus0 find dpre at=5749n

* settled gain over the 8-LSB steps
let gain_up = (v_plus - v_minus)/(8*lsbv)
let gain_down = (v_plus7 - v_minus0)/(8*lsbv)
if (gain_up lt 1) or (gain_down lt 1)
  echo "bpre_memory: preamplifier gain below 1, outputs not settled"
  quit 1
end

* input-referred error at the edge against the settled output
let err_start = abs(v_start - v_plus)/gain_up/lsbv
let err_up = abs(v_up - v_plus)/gain_up/lsbv
let err_down = abs(v_down - v_minus0)/gain_down/lsbv
let worst = err_start
if err_up gt worst
  let worst = err_up
end
if err_down gt worst
  let worst = err_down
end
echo "pre_gain = $&gain_up"
echo "start_error_lsb = $&err_start"
echo "step_up_error_lsb = $&err_up"
echo "step_down_error_lsb = $&err_down"
echo "memory_error_lsb = $&worst"

* supply power of bpre and blatch while enabled, over two whole cycles
meas tran qon integ vdd#branch from=1000n to=2000n
let pre_on_uw = -qon/1e-6*vsup*1e6
echo "pre_on_uw = $&pre_on_uw"
.endc
.end
