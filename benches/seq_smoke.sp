seq_smoke: one conversion of the co-simulated sequencer from reset

.include $ROOT/benches/seq_bridge.inc

.param vdd_dig=1.2

* supply
Vdig vdd_dig 0 {vdd_dig}

* clock, 2 MHz, falling edges at 250 ns + n x 500 ns
Vclk clk_src 0 pulse(0 {vdd_dig} 0 1n 1n 249n 500n)
Rclk clk_src clk 100
Cclk clk 0 10f

* reset released 10 ns after the second falling edge
Vrst rst_src 0 pwl(0 0 760n 0 761n {vdd_dig})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f

* comparator latches for x = 55.3 LSB, settled 20 ns after each rising edge
Vd1 d1_src 0 pwl(0 0 2520n 0 2521n {vdd_dig} 3020n {vdd_dig} 3021n 0 3520n 0 3521n {vdd_dig})
Vd2 d2_src 0 pwl(0 0 2020n 0 2021n {vdd_dig} 3020n {vdd_dig} 3021n 0 3520n 0 3521n {vdd_dig})
Vdb db_src 0 pwl(0 0 4020n 0 4021n {vdd_dig} 4520n {vdd_dig} 4521n 0 5520n 0 5521n {vdd_dig})
Rd1 d1_src d1 1k
Cd1 d1 0 5f
Rd2 d2_src d2 1k
Cd2 d2 0 5f
Rdb db_src db 1k
Cdb db 0 5f

* sequencer
Xseq clk rst_n d1 d2 db samp en_t en_b en_p
+ at0 at1 at2 at3 at4 at5 at6 at7 at8 at9 at10 at11 at12 at13 at14 at15
+ ab0 ab1 ab2 ab3 ab4 ab5
+ bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14 bt15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd_dig 0 seq_bridge

* core pin loads, a control inverter and its wire each
Xload_samp samp_b samp vdd_dig 0 sg13g2_inv_1
Cload_samp samp 0 2f
Xload_en_t en_t_b en_t vdd_dig 0 sg13g2_inv_1
Cload_en_t en_t 0 2f
Xload_en_b en_b_b en_b vdd_dig 0 sg13g2_inv_1
Cload_en_b en_b 0 2f
Xload_en_p en_p_b en_p vdd_dig 0 sg13g2_inv_1
Cload_en_p en_p 0 2f
Xload_at0 at0_b at0 vdd_dig 0 sg13g2_inv_1
Cload_at0 at0 0 2f
Xload_at1 at1_b at1 vdd_dig 0 sg13g2_inv_1
Cload_at1 at1 0 2f
Xload_at2 at2_b at2 vdd_dig 0 sg13g2_inv_1
Cload_at2 at2 0 2f
Xload_at3 at3_b at3 vdd_dig 0 sg13g2_inv_1
Cload_at3 at3 0 2f
Xload_at4 at4_b at4 vdd_dig 0 sg13g2_inv_1
Cload_at4 at4 0 2f
Xload_at5 at5_b at5 vdd_dig 0 sg13g2_inv_1
Cload_at5 at5 0 2f
Xload_at6 at6_b at6 vdd_dig 0 sg13g2_inv_1
Cload_at6 at6 0 2f
Xload_at7 at7_b at7 vdd_dig 0 sg13g2_inv_1
Cload_at7 at7 0 2f
Xload_at8 at8_b at8 vdd_dig 0 sg13g2_inv_1
Cload_at8 at8 0 2f
Xload_at9 at9_b at9 vdd_dig 0 sg13g2_inv_1
Cload_at9 at9 0 2f
Xload_at10 at10_b at10 vdd_dig 0 sg13g2_inv_1
Cload_at10 at10 0 2f
Xload_at11 at11_b at11 vdd_dig 0 sg13g2_inv_1
Cload_at11 at11 0 2f
Xload_at12 at12_b at12 vdd_dig 0 sg13g2_inv_1
Cload_at12 at12 0 2f
Xload_at13 at13_b at13 vdd_dig 0 sg13g2_inv_1
Cload_at13 at13 0 2f
Xload_at14 at14_b at14 vdd_dig 0 sg13g2_inv_1
Cload_at14 at14 0 2f
Xload_at15 at15_b at15 vdd_dig 0 sg13g2_inv_1
Cload_at15 at15 0 2f
Xload_ab0 ab0_b ab0 vdd_dig 0 sg13g2_inv_1
Cload_ab0 ab0 0 2f
Xload_ab1 ab1_b ab1 vdd_dig 0 sg13g2_inv_1
Cload_ab1 ab1 0 2f
Xload_ab2 ab2_b ab2 vdd_dig 0 sg13g2_inv_1
Cload_ab2 ab2 0 2f
Xload_ab3 ab3_b ab3 vdd_dig 0 sg13g2_inv_1
Cload_ab3 ab3 0 2f
Xload_ab4 ab4_b ab4 vdd_dig 0 sg13g2_inv_1
Cload_ab4 ab4 0 2f
Xload_ab5 ab5_b ab5 vdd_dig 0 sg13g2_inv_1
Cload_ab5 ab5 0 2f
Xload_bt0 bt0_b bt0 vdd_dig 0 sg13g2_inv_1
Cload_bt0 bt0 0 2f
Xload_bt1 bt1_b bt1 vdd_dig 0 sg13g2_inv_1
Cload_bt1 bt1 0 2f
Xload_bt2 bt2_b bt2 vdd_dig 0 sg13g2_inv_1
Cload_bt2 bt2 0 2f
Xload_bt3 bt3_b bt3 vdd_dig 0 sg13g2_inv_1
Cload_bt3 bt3 0 2f
Xload_bt4 bt4_b bt4 vdd_dig 0 sg13g2_inv_1
Cload_bt4 bt4 0 2f
Xload_bt5 bt5_b bt5 vdd_dig 0 sg13g2_inv_1
Cload_bt5 bt5 0 2f
Xload_bt6 bt6_b bt6 vdd_dig 0 sg13g2_inv_1
Cload_bt6 bt6 0 2f
Xload_bt7 bt7_b bt7 vdd_dig 0 sg13g2_inv_1
Cload_bt7 bt7 0 2f
Xload_bt8 bt8_b bt8 vdd_dig 0 sg13g2_inv_1
Cload_bt8 bt8 0 2f
Xload_bt9 bt9_b bt9 vdd_dig 0 sg13g2_inv_1
Cload_bt9 bt9 0 2f
Xload_bt10 bt10_b bt10 vdd_dig 0 sg13g2_inv_1
Cload_bt10 bt10 0 2f
Xload_bt11 bt11_b bt11 vdd_dig 0 sg13g2_inv_1
Cload_bt11 bt11 0 2f
Xload_bt12 bt12_b bt12 vdd_dig 0 sg13g2_inv_1
Cload_bt12 bt12 0 2f
Xload_bt13 bt13_b bt13 vdd_dig 0 sg13g2_inv_1
Cload_bt13 bt13 0 2f
Xload_bt14 bt14_b bt14 vdd_dig 0 sg13g2_inv_1
Cload_bt14 bt14 0 2f
Xload_bt15 bt15_b bt15 vdd_dig 0 sg13g2_inv_1
Cload_bt15 bt15 0 2f

.save v(vdd_dig) v(clk) v(samp) v(en_t) v(en_b) v(en_p)
.save v(at0) v(at1) v(at2) v(at3) v(at4) v(at5) v(at6) v(at7) v(at8) v(at9) v(at10) v(at11) v(at12) v(at13) v(at14) v(at15)
.save v(ab0) v(ab1) v(ab2) v(ab3) v(ab4) v(ab5)
.save v(bt0) v(bt1) v(bt2) v(bt3) v(bt4) v(bt5) v(bt6) v(bt7) v(bt8) v(bt9) v(bt10) v(bt11) v(bt12) v(bt13) v(bt14) v(bt15)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid)

.control
set num_threads=1
tran 10n 6.5u
let half = 0.5*v(vdd_dig)[0]

* time the clock edge that starts the conversion to samp at the core pin
meas tran samp_delay trig v(clk) val=$&half fall=3 targ v(samp) val=$&half rise=1
let pin_delay = samp_delay*1e9
echo "pin_delay_ns = $&pin_delay"

* resample on a 10 ns grid, which starts a new plot
linearize
let half = 0.5*v(vdd_dig)[0]

* read every pin group as a word
let wctrl = 8*(v(samp) gt half) + 4*(v(en_t) gt half) + 2*(v(en_b) gt half) + (v(en_p) gt half)
let wat = 1*(v(at0) gt half)
let wat = wat + 2*(v(at1) gt half)
let wat = wat + 4*(v(at2) gt half)
let wat = wat + 8*(v(at3) gt half)
let wat = wat + 16*(v(at4) gt half)
let wat = wat + 32*(v(at5) gt half)
let wat = wat + 64*(v(at6) gt half)
let wat = wat + 128*(v(at7) gt half)
let wat = wat + 256*(v(at8) gt half)
let wat = wat + 512*(v(at9) gt half)
let wat = wat + 1024*(v(at10) gt half)
let wat = wat + 2048*(v(at11) gt half)
let wat = wat + 4096*(v(at12) gt half)
let wat = wat + 8192*(v(at13) gt half)
let wat = wat + 16384*(v(at14) gt half)
let wat = wat + 32768*(v(at15) gt half)
let wab = 1*(v(ab0) gt half)
let wab = wab + 2*(v(ab1) gt half)
let wab = wab + 4*(v(ab2) gt half)
let wab = wab + 8*(v(ab3) gt half)
let wab = wab + 16*(v(ab4) gt half)
let wab = wab + 32*(v(ab5) gt half)
let wbt = 1*(v(bt0) gt half)
let wbt = wbt + 2*(v(bt1) gt half)
let wbt = wbt + 4*(v(bt2) gt half)
let wbt = wbt + 8*(v(bt3) gt half)
let wbt = wbt + 16*(v(bt4) gt half)
let wbt = wbt + 32*(v(bt5) gt half)
let wbt = wbt + 64*(v(bt6) gt half)
let wbt = wbt + 128*(v(bt7) gt half)
let wbt = wbt + 256*(v(bt8) gt half)
let wbt = wbt + 512*(v(bt9) gt half)
let wbt = wbt + 1024*(v(bt10) gt half)
let wbt = wbt + 2048*(v(bt11) gt half)
let wbt = wbt + 4096*(v(bt12) gt half)
let wbt = wbt + 8192*(v(bt13) gt half)
let wbt = wbt + 16384*(v(bt14) gt half)
let wbt = wbt + 32768*(v(bt15) gt half)
let wcode = 1*(v(code0) gt half)
let wcode = wcode + 2*(v(code1) gt half)
let wcode = wcode + 4*(v(code2) gt half)
let wcode = wcode + 8*(v(code3) gt half)
let wcode = wcode + 16*(v(code4) gt half)
let wcode = wcode + 32*(v(code5) gt half)
let wcode = wcode + 64*(v(code6) gt half)
let wcode = wcode + 128*(v(code7) gt half)
let wcode = wcode + 256*(v(code8) gt half)
let wcode = wcode + 512*(v(code9) gt half)
let wvalid = v(valid) gt half

* expected words at reset, cycles 0 to 9 and the next cycle 0
compose at_ns values 1200 1450 1950 2450 2950 3450 3950 4450 4950 5450 5950 6450
compose ectrl values 0 8 4 4 4 4 3 3 3 3 3 8
compose eat values 13111 13111 13111 13171 14323 28915 61683 61683 61683 61683 61683 13111
compose ebt values 13105 13105 13105 13075 12787 4339 61683 61683 61683 61683 61683 13105
compose eab values 32 32 32 32 32 32 32 48 40 36 38 32
compose ecode values 0 0 0 0 0 0 0 0 0 0 0 379
compose evalid values 0 0 0 0 0 0 0 0 0 0 0 1

* compare 200 ns after each falling edge, on the 10 ns grid of linearize
let failures = 0
let n = 0
while n < length(at_ns)
  let i = at_ns[n]/10
  let bad = (wctrl[i] ne ectrl[n]) + (wat[i] ne eat[n]) + (wbt[i] ne ebt[n])
  let bad = bad + (wab[i] ne eab[n]) + (wcode[i] ne ecode[n]) + (wvalid[i] ne evalid[n])
  if bad > 0
    let t = at_ns[n]
    let got = vector(6)
    let got[0] = wctrl[i]
    let got[1] = wat[i]
    let got[2] = wbt[i]
    let got[3] = wab[i]
    let got[4] = wcode[i]
    let got[5] = wvalid[i]
    echo "mismatch at $&t ns: control, at, bt, ab, code, valid read $&got"
    let failures = failures + 1
  end
  let n = n + 1
end

let code = wcode[645]
echo "code = $&code"
echo "failures = $&failures"
.endc

.end
