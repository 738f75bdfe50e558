bootsw sampled distortion of one half at 100 kHz

* Included: the half's boost network, its 17 input switches with their capacitors, the
* disabled drivers and the held capacitors on the top plate, and the top at vx through
* sampctl's switch. Not included: the charge injection and timing of the switch opening,
* the other three halves, kT/C noise and vxgen ripple. The half tracks continuously and the
* charge it holds is taken as a weighted sum of the bottom-plate to top-plate voltages.

.include $ROOT/cells/dachalf.sp
.param famp={0.5*10**(-1/20)} fin=100k

* Ramp the supplies, the reference, vx and the input's common mode from 50 ns to 200 ns, so
* that the run starts from the all-zero operating point. From the biased point the operating
* point converged only through ngspice's transient fallback.
Vdd vdd_src 0 PWL(0 0 50n 0 200n {vdd})
Rdd vdd_src vdd 1
Vss vss 0 0
Vref vref_src 0 PWL(0 0 50n 0 200n {vref})
Rref vref_src vref 10
Vvx vx_src 0 PWL(0 0 50n 0 200n 0.5)
Rvx vx_src vx 100

* input at -1 dBFS on one half, 0.5 V common mode, the sine starting at 200 ns
Vcm cm_src 0 PWL(0 0 50n 0 200n 0.5)
Vin in_src cm_src SIN(0 {famp} {fin} 200n)
Rin in_src in 50

* samp rises once at 500 ns, after the supplies, and stays high
Vsamp samp_src 0 PWL(0 0 500n 0 501n {vdd_dig})
Rsamp samp_src samp 500

* one half, drivers off while tracking
Xctl samp vx top tb1 tb2 tb3 trk drv_en drv_enb vdd vss sampctl
Xboot in gate trk vdd vss bootsw
Xhalf top in gate drv_en drv_enb
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vref vdd vss dachalf
Ctb1 tb1 vss 1.46p
Ctb2 tb2 vss 1.46p
Ctb3 tb3 vss 1.46p

* Add a 1 Tohm shunt on every node because the floating top plates stop the operating point.
.options method=gear reltol=1e-5 vntol=1e-7 rshunt=1e12

.control
set num_threads=1
save xhalf.t1_0 xhalf.t2_0 xhalf.t3_0 xhalf.t4_0 xhalf.b8 top
tran 2n 30u 10u 5n

* weight each group of equal capacitors by its capacitance
let q = (936.36*v(xhalf.t1_0) + 312.12*v(xhalf.t2_0) + 104.04*v(xhalf.t3_0) + 34.68*v(xhalf.t4_0) + 17.34*v(xhalf.b8))/1404.54 - v(top)
linearize q
let tw = time - time[0]
let span = tw[length(tw) - 1]
let win = 0.5 - 0.5*cos(2*pi*tw/span)

* resolve the fundamental and harmonics 2 to 7 over two input periods
let fund = 0
let harm = 0
let k = 1
while k < 8
  let re = mean(q*win*cos(2*pi*k*100e3*tw))
  let im = mean(q*win*sin(2*pi*k*100e3*tw))
  let mag = re*re + im*im
  if k = 1
    let fund = mag
  else
    let harm = harm + mag
  end
  let k = k + 1
end
let thd_dbc = 10*log10(harm/fund)
echo "thd_dbc = $&thd_dbc"
.endc
.end
