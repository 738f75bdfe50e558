bootsw on-resistance of the largest input switch


* supplies and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vss vss 0 0
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vvx vx_src 0 0.5
Rvx vx_src vx 100

* input ramps by 0.1 V every sampling period, from 0 V in the first to 1 V in the eleventh
Vin in_src 0 PWL(0 0 0.5u 0 6.5u 1.0 7u 1.05)
Rin in_src in 50

* samp high for 500 ns as in a conversion, then 100 ns of hold to recharge the boost capacitor
* The clock rises 250 ns into each sample, where tracking starts, and falls with samp's rise.
Vsamp samp_src 0 PULSE(0 {vdd_dig} 20n 0.5n 0.5n 500n 600n)
Rsamp samp_src samp 500
Vclk clk_src 0 PULSE({vdd_dig} 0 19.5n 0.5n 0.5n 249.5n 600n)
Rclk clk_src clk 50

* one half's array; its drivers are left out, as they are off while sampling
Xctl samp clk vx top tb1 tb2 tb3 trk drv_en drv_enb vlow vdd vss sampctl
Xboot in gate trk vlow vdd vss bootsw
Xarray top in gate bot1 bot2 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3
+ t4_0 t4_1 t4_2 t4_3 b8 vss vss vss vss vss vss dacarray
Ctb1 tb1 vss 1.46p
Ctb2 tb2 vss 1.46p
Ctb3 tb3 vss 1.46p

* probe current of about 10 uA into one T1 switch and out of another
Eup probe_up 0 in 0 1
Vup probe_up probe_hi 0.5
Rup probe_hi bot1 50k
Edn probe_dn 0 in 0 1
Vdn probe_lo probe_dn 0.5
Rdn probe_lo bot2 50k

* Add a 1 Tohm shunt on every node because the floating top plates stop the operating point.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save in bot1 bot2 probe_hi probe_lo
tran 1n 6.55u

* take the resistance 480 ns into each tracking window
let ron = (v(bot1) - v(bot2)) / ((v(probe_hi) - v(bot1))/50e3 + (v(bot2) - v(probe_lo))/50e3)
linearize ron in
let dt = time[1] - time[0]
let ron_max_ohm = 0
let vin_at_max = 0
let k = 0
while k < 11
  let t = 500e-9 + k*600e-9
  let idx = floor(t/dt + 0.5)
  let r = ron[idx]
  if r > ron_max_ohm
    let ron_max_ohm = r
    let vin_at_max = in[idx]
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_peak_vin = $&vin_at_max"
.endc
.end
