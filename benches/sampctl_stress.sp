sampctl device voltages over a conversion

.include $ROOT/cells/dachalf.sp

* supplies, reference and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vvx vx_src 0 0.5
Rvx vx_src vx 100

* input at the centre of code 0, so DAC A's tops reach -0.14 V and 1.14 V in the first step
Vinp inp_src 0 0.000772
Rinp inp_src vinp 50
Vinn inn_src 0 0.999228
Rinn inn_src vinn 50

* Run two conversions from 100 ns, with the clock falling every 500 ns. The first one kicks
* the rail, and the second one, from 5.1 us, is measured.
Vsamp samp_src 0 PULSE(0 {vdd_dig} 100n 0.5n 0.5n 499.5n 5u)
Rsamp samp_src samp 500
Vclk clk_src 0 PULSE({vdd_dig} 0 99.5n 0.5n 0.5n 249.5n 500n)
Rclk clk_src clk 50
CWsamp samp vss 2f

* group k's quarters, up from the sample until step k decides it down
Vg1 g1_src 0 PULSE(0 {vdd_dig} 100n 0.5n 0.5n 999.5n 5u)
Vg2 g2_src 0 PULSE(0 {vdd_dig} 100n 0.5n 0.5n 1499.5n 5u)
Vg3 g3_src 0 PULSE(0 {vdd_dig} 100n 0.5n 0.5n 1999.5n 5u)
Vg4 g4_src 0 PULSE(0 {vdd_dig} 100n 0.5n 0.5n 2499.5n 5u)
Rg1 g1_src g1 500
Rg2 g2_src g2 500
Rg3 g3_src g3 500
Rg4 g4_src g4 500

* bits that are up for cycle j only: DAC A's third quarter in steps 2 to 4, and B8 to B1
Vc2 c2_src 0 PULSE(0 {vdd_dig} 1100n 0.5n 0.5n 499.5n 5u)
Vc3 c3_src 0 PULSE(0 {vdd_dig} 1600n 0.5n 0.5n 499.5n 5u)
Vc4 c4_src 0 PULSE(0 {vdd_dig} 2100n 0.5n 0.5n 499.5n 5u)
Vc6 c6_src 0 PULSE(0 {vdd_dig} 3100n 0.5n 0.5n 499.5n 5u)
Vc7 c7_src 0 PULSE(0 {vdd_dig} 3600n 0.5n 0.5n 499.5n 5u)
Vc8 c8_src 0 PULSE(0 {vdd_dig} 4100n 0.5n 0.5n 499.5n 5u)
Vc9 c9_src 0 PULSE(0 {vdd_dig} 4600n 0.5n 0.5n 499.5n 5u)
Rc2 c2_src c2 500
Rc3 c3_src c3 500
Rc4 c4_src c4 500
Rc6 c6_src c6 500
Rc7 c7_src c7 500
Rc8 c8_src c8 500
Rc9 c9_src c9 500

* complements for the P halves
Xi_g1 g1 g1b vdd vss ctlinv
Xi_g2 g2 g2b vdd vss ctlinv
Xi_g3 g3 g3b vdd vss ctlinv
Xi_g4 g4 g4b vdd vss ctlinv
Xi_c2 c2 c2b vdd vss ctlinv
Xi_c3 c3 c3b vdd vss ctlinv
Xi_c4 c4 c4b vdd vss ctlinv
Xi_c6 c6 c6b vdd vss ctlinv
Xi_c7 c7 c7b vdd vss ctlinv
Xi_c8 c8 c8b vdd vss ctlinv
Xi_c9 c9 c9b vdd vss ctlinv

* sampling control and boost networks
Xctl samp clk vx top_ap top_an top_bp top_bn trk drv_en drv_enb vlow vdd vss sampctl
Xbap vinp gate_ap trk vlow vdd vss bootsw
Xban vinn gate_an trk vlow vdd vss bootsw
Xbbp vinp gate_bp trk vlow vdd vss bootsw
Xbbn vinn gate_bn trk vlow vdd vss bootsw
CWtrk trk vss 5f

* DAC A, searched down to code 0 (B16 stays up, B8 to B1 each tried for one cycle)
Xap top_ap vinp gate_ap drv_en drv_enb
+ g1b g1b g1b vdd g2b g2b c2b vdd g3b g3b c3b vdd g4b g4b c4b vdd
+ c6b vss c7b c8b c9b vdd vref vdd vss dachalf
Xan top_an vinn gate_an drv_en drv_enb
+ g1 g1 g1 vss g2 g2 c2 vss g3 g3 c3 vss g4 g4 c4 vss
+ c6 vdd c7 c8 c9 vss vref vdd vss dachalf

* DAC B, one quarter up while a step is decided, binary bits fixed
Xbp top_bp vinp gate_bp drv_en drv_enb
+ g1b vdd vdd vdd g2b g1b vdd vdd g3b g2b vdd vdd g4b g3b vdd vdd
+ vdd vss vdd vdd vdd vdd vref vdd vss dachalf
Xbn top_bn vinn gate_bn drv_en drv_enb
+ g1 vss vss vss g2 g1 vss vss g3 g2 vss vss g4 g3 vss vss
+ vss vdd vss vss vss vss vref vdd vss dachalf

* Add a 1 Tohm shunt on every node because the floating top plates stop the operating point.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* name, drain, gate and source of every device in sampctl
set devices = (
+ xmls vlow vss vdd
+ xmla vlow vlow xctl.lmid
+ xmlb xctl.lmid xctl.lmid vss
+ xmlf xctl.vlogic vss vlow
+ xma1 xctl.tsn samp xctl.vlogic
+ xma2 xctl.tsn samp vss
+ xmb1 xctl.tsl xctl.tsn xctl.vlogic
+ xmb2 xctl.tsl xctl.tsn vss
+ xmb3 xctl.tslb xctl.tsl xctl.vlogic
+ xmb4 xctl.tslb xctl.tsl vss
+ xmtch xctl.tboost xctl.ts vlow
+ xmtba xctl.tbase xctl.tslb vss
+ xmtgc xctl.ts vlow xctl.tcasc
+ xmtgd xctl.tcasc xctl.tslb xctl.tneg
+ xmtsw xctl.ts xctl.tpass xctl.tboost
+ xmtin xctl.tbase xctl.ts vx
+ xmtpu xctl.tpass xctl.tsl vlow
+ xmtpd xctl.tpass xctl.tsl xctl.tbase
+ xmtap top_ap xctl.ts xctl.mid_ap
+ xmtap2 xctl.mid_ap xctl.ts vx
+ xmtan top_an xctl.ts xctl.mid_an
+ xmtan2 xctl.mid_an xctl.ts vx
+ xmtbp top_bp xctl.ts xctl.mid_bp
+ xmtbp2 xctl.mid_bp xctl.ts vx
+ xmtbn top_bn xctl.ts xctl.mid_bn
+ xmtbn2 xctl.mid_bn xctl.ts vx
+ xmc1 xctl.tsd1 xctl.tsl vlow
+ xmc2 xctl.tsd1 xctl.tsl vss
+ xmc3 xctl.tsd xctl.tsd1 vlow
+ xmc4 xctl.tsd xctl.tsd1 vss
+ xmka xctl.kickb xctl.tsd xctl.vlogic
+ xmkb xctl.kickb xctl.tsd vss
+ xmhp xctl.hold xctl.kickb vlow
+ xmhn xctl.hold xctl.kickb xctl.tneg
+ xmtr xctl.tneg xctl.hold vss
+ xmkc xctl.kick xctl.kickb vlow
+ xmkd xctl.kick xctl.kickb vss
+ xmq1 xctl.reqn clk xctl.nq
+ xmq2 xctl.reqn xctl.req xctl.nq
+ xmq3 xctl.nq samp vss
+ xmq4 xctl.reqn samp xctl.vlogic
+ xmq5 xctl.reqn xctl.req xctl.pq
+ xmq6 xctl.pq clk xctl.vlogic
+ xmq7 xctl.req xctl.reqn xctl.vlogic
+ xmq8 xctl.req xctl.reqn vss
+ xmd1 xctl.trkn xctl.disd xctl.ne
+ xmd2 xctl.ne xctl.tsd vss
+ xmd3 xctl.trkn xctl.tsd xctl.vlogic
+ xmd4 xctl.trkn xctl.disd xctl.vlogic
+ xme1 trk xctl.trkn vlow
+ xme2 trk xctl.trkn vss
+ xmf1 xctl.trkd1 trk xctl.vlogic
+ xmf2 xctl.trkd1 trk vss
+ xmf3 xctl.trkd xctl.trkd1 xctl.vlogic
+ xmf4 xctl.trkd xctl.trkd1 vss
+ xmg1 xctl.nen xctl.trkd xctl.ng
+ xmg2 xctl.ng xctl.req xctl.vlogic
+ xmg3 xctl.nen xctl.req vss
+ xmg4 xctl.nen xctl.trkd vss
+ xmh1 xctl.enb_pre xctl.nen xctl.vlogic
+ xmh2 xctl.enb_pre xctl.nen vss
+ xmh3 drv_en xctl.enb_pre vlow
+ xmh4 drv_en xctl.enb_pre vss
+ xmh5 drv_enb drv_en vlow
+ xmh6 drv_enb drv_en vss
+ xmk1 xctl.dis1 drv_enb xctl.vlogic
+ xmk2 xctl.dis1 drv_enb vss
+ xmk3 xctl.disd xctl.dis1 xctl.vlogic
+ xmk4 xctl.disd xctl.dis1 vss
+ )
let count = $#devices / 4

* save the terminals only
let k = 0
while k < count
  let first = 4*k + 2
  let second = 4*k + 3
  let third = 4*k + 4
  save $devices[$&first] $devices[$&second] $devices[$&third]
  let k = k + 1
end
save top_ap top_an
tran 0.5n 10100n 0 2n

* judge the second conversion, from its sample to its last decision
let inside = time ge 5.1e-6
let failed = 0
let top_min_v = 10
let top_max_v = -10
meas tran top_min_v min v(top_an) from=5.1u to=10.1u
meas tran top_max_v max v(top_ap) from=5.1u to=10.1u
if top_min_v > 5 or top_max_v < -5
  echo "sampctl_stress: top plates not measured"
  let failed = 1
end

* take each device's largest terminal pair
let worst = 0
let k = 0
while k < count
  let at = 4*k + 1
  set name = $devices[$&at]
  let at = 4*k + 2
  set drain = $devices[$&at]
  let at = 4*k + 3
  set gate = $devices[$&at]
  let at = 4*k + 4
  set source = $devices[$&at]
  let gs = -1
  let gd = -1
  let ds = -1
  let gs = vecmax(abs(v($gate) - v($source)) * inside)
  let gd = vecmax(abs(v($gate) - v($drain)) * inside)
  let ds = vecmax(abs(v($drain) - v($source)) * inside)
  if gs < 0 or gd < 0 or ds < 0
    echo "sampctl_stress: $name not measured"
    let failed = 1
  end
  let largest = gs
  set pair = gate-source
  if gd > largest
    let largest = gd
    set pair = gate-drain
  end
  if ds > largest
    let largest = ds
    set pair = drain-source
  end
  echo "$name: $&largest V, $pair"
  if largest > worst
    let worst = largest
    set worst_name = $name
    set worst_pair = $pair
  end
  let k = k + 1
end

* report the worst device, or no figure if a device went unmeasured
if failed eq 0
  echo "worst device: $worst_name, $worst_pair"
  echo "stress_max_v = $&worst"
  echo "top_min_v = $&top_min_v"
  echo "top_max_v = $&top_max_v"
end
.endc
.end
