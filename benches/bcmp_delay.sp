bcmp decision delay at 1 mV after a full-scale opposite decision

.param vcm=0.5 vfull=-40m vstep=1m
.csparam vsup={vdd}

* supplies, cmpgate on its own source
Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}
Vss vss 0 0
Ibias ibias vss 0.5u

* core clock pin
Vclk clk_src 0 PULSE(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_src clk 200

* enables from the sequencer, 5 ns after the falling edge at 500 ns, cell-like edges
Ven_t en_t_src 0 0
Ven_b en_b_src 0 PWL(0 0 505n 0 505.2n {vdd_dig})
Ven_p en_p_src 0 PWL(0 0 505n 0 505.2n {vdd_dig})
Ren_t en_t_src en_t 500
Ren_b en_b_src en_b 500
Ren_p en_p_src en_p 500

* DAC top plates
* The 20 kohm source gives the top plates a 29 ns time constant, near the DAC's own settling.
Vinp inp_src 0 PWL(0 {vcm+vfull/2} 1005n {vcm+vfull/2} 1006n {vcm+vstep/2})
Vinn inn_src 0 PWL(0 {vcm-vfull/2} 1005n {vcm-vfull/2} 1006n {vcm-vstep/2})
Rinp inp_src inp 20k
Rinn inn_src inn 20k
Cdacp inp vss 1.46p
Cdacn inn vss 1.46p

Xgate clk en_t en_b en_p clk_t clk_b pre_en vddg vss cmpgate
Xpre inp inn prep pren pre_en ibias vdd vss bpre
Xlatch prep pren clk_b outp outn vdd vss blatch

* both tcmp clock inputs on clk_t
Xtcmp1 vx vx clk_t t1p t1n vdd vss tcmp
Xtcmp2 vx vx clk_t t2p t2n vdd vss tcmp
Vvx vx 0 {vcm}

* sequencer cell inputs as load
Cloadp outp vss 3f
Cloadn outn vss 3f

.ic v(inp)={vcm+vfull/2} v(inn)={vcm-vfull/2}

.control
set num_threads=1
save clk clk_b clk_t pre_en outp outn prep pren inp inn vddg#branch
tran 0.1n 1500n uic

* check the full-scale decision, then time the 1 mV one
meas tran out_full find v(outp) at=990n
meas tran clkt_max max v(clk_t) from=20n to=1500n
let half = vsup/2
meas tran delay trig v(clk) val=$&half rise=3 targ v(outp) val=$&half rise=1 td=1000n
meas tran out_step find v(outp) at=1490n
meas tran vprep find v(prep) at=1245n
meas tran vpren find v(pren) at=1245n
meas tran vinp find v(inp) at=1245n
meas tran vinn find v(inn) at=1245n
meas tran qgate integ vddg#branch from=500n to=1500n
let full_ok = (out_full lt half) * (out_step gt half) * (clkt_max lt 0.1)
if full_ok = 0
  echo "bcmp_delay: wrong decision or clk_t leaked"
  quit 1
end
let delay_ns = delay*1e9
let gain_mv = (vprep - vpren)*1e3
let gate_uw = -qgate*vsup/1e-6*1e6
echo "delay_ns = $&delay_ns"
let in_mv = (vinp - vinn)*1e3
echo "pre_in_mv = $&in_mv"
echo "pre_out_mv = $&gain_mv"
echo "cmpgate_uw = $&gate_uw"
.endc
.end
