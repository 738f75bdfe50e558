conv_stair: whirladc ten-step staircase from power-up
.include $ROOT/cells/dachalf.sp
.include $ROOT/cells/whirladc_core.sp
.include $ROOT/benches/seq_bridge.inc
* Add a 1 Tohm shunt on every node, because the floating top plates stall the step control.
* Run at reltol=1e-3, which halves the run time. The DAC thresholds of dac_match moved by
* less than 0.002 LSB between reltol=1e-3 and 1e-4 at typical.
* Leave trtol at 1, which ngspice sets for a deck with XSPICE devices. At 7 the staircase ran
* in two thirds of the time but read codes up to 6 LSB off at typical.
* Put 1 aF on every node as well. On the redrawn comparators, fast mismatch sample 1 stopped on
* 'timestep too small' at a rising clock edge without it.
.options method=gear reltol=1e-3 rshunt=1e12 cshunt=1e-18 klu

* Ramp the supplies, the bias and the inputs together from 50 ns to 200 ns, clear of the clock
* edge at 250 ns, so that the run starts from the all-zero operating point. Break the supply
* ramp every 10 ns, because long steps across it stopped the run on 'timestep too small'.
Vvdd vdd_src 0 pwl(0 0 50n 0 60n {vdd/15} 70n {2*vdd/15} 80n {3*vdd/15} 90n {4*vdd/15}
+ 100n {5*vdd/15} 110n {6*vdd/15} 120n {7*vdd/15} 130n {8*vdd/15} 140n {9*vdd/15}
+ 150n {10*vdd/15} 160n {11*vdd/15} 170n {12*vdd/15} 180n {13*vdd/15} 190n {14*vdd/15} 200n {vdd})
Rvdd vdd_src vdd 1
Vdig vdig_src 0 pwl(0 0 50n 0 200n {vdd_dig})
Rdig vdig_src vdd_dig 1
Vref vref_src 0 pwl(0 0 50n 0 200n {vref})
Rref vref_src vref 50

* draw IBIAS out of the ibias pin into vss
Ibias ibias 0 pwl(0 0 50n 0 200n 0.5u)

* clock falls at every multiple of 500 ns
Vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_src clk 50

* reset for ten cycles after the supplies, so cycle 0 starts at 5.5 us
Vrst rst_src 0 pwl(0 0 5350n 0 5351n {vdd_dig})
Rrst rst_src rst_n 1k

* codes 647 0 428 427 324 323 212 211 555 100 at their centres, each moved during the
* previous conversion's cycle 1
Vinp vinp_src 0 pwl(0 0 50n 0 200n 0.999228 6050n 0.999228 6150n 0.000772 11050n 0.000772 11150n 0.661265
+ 16050n 0.661265 16150n 0.659722 21050n 0.659722 21150n 0.500772 26050n 0.500772 26150n 0.499228
+ 31050n 0.499228 31150n 0.327932 36050n 0.327932 36150n 0.326389 41050n 0.326389 41150n 0.857253
+ 46050n 0.857253 46150n 0.155093)
Vinn vinn_src 0 pwl(0 0 50n 0 200n 0.000772 6050n 0.000772 6150n 0.999228 11050n 0.999228 11150n 0.338735
+ 16050n 0.338735 16150n 0.340278 21050n 0.340278 21150n 0.499228 26050n 0.499228 26150n 0.500772
+ 31050n 0.500772 31150n 0.672068 36050n 0.672068 36150n 0.673611 41050n 0.673611 41150n 0.142747
+ 46050n 0.142747 46150n 0.844907)
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* converter
Xcore vinp vinn vref ibias clk samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ d1 d2 db vdd 0 whirladc_core

* sequencer
Xseq clk rst_n d1 d2 db samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd_dig 0 seq_bridge

* Cap the step at 50 ns. At 250 ns the slow corner stopped on 'timestep too small' at a
* rising clock edge.
.tran 10n 55800n 0 50n
.save i(Vvdd) i(Vref) v(vdd_src) v(vref_src) v(vdd_dig) v(valid)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.control
run
rusage totiter

* read each code in the cycle 0 that follows its conversion
compose expected values 647 0 428 427 324 323 212 211 555 100
let threshold = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]
let worst = 0
let step = 0
foreach at 10750n 15750n 20750n 25750n 30750n 35750n 40750n 45750n 50750n 55750n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = -1
    meas tran level find v(code$bit) at=$at
    if level lt -0.5
      echo "conv_stair: code bit $bit not measured at $at"
      quit 1
    end
    if level gt threshold
      let code = code + weight
    end
    let weight = 2 * weight
  end
  let valid_level = -1
  meas tran valid_level find v(valid) at=$at
  if valid_level lt threshold
    echo "conv_stair: valid low at $at"
    let code = -1000
  end
  let error = abs(code - expected[step])
  echo "code_$&step = $&code"
  if error gt worst
    let worst = error
  end
  let step = step + 1
end
echo "max_err_lsb = $&worst"

* power over nine whole conversions: analog supply, reference and bias at VDD
meas tran supply_current avg i(Vvdd) from=10500n to=55500n
meas tran reference_current avg i(Vref) from=10500n to=55500n
let supply_volts = v(vdd_src)[length(v(vdd_src)) - 1]
let reference_volts = v(vref_src)[length(v(vref_src)) - 1]
let power = -supply_current * supply_volts - reference_current * reference_volts + 0.5e-6 * supply_volts
let power_uw = power * 1e6
let supply_uw = -supply_current * supply_volts * 1e6
let reference_uw = -reference_current * reference_volts * 1e6
let bias_uw = 0.5e-6 * supply_volts * 1e6
echo "power_uw = $&power_uw"
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "bias_uw = $&bias_uw"
.endc
.end
