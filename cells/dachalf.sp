* DAC half
.subckt dachalf top in gate en enb
+ c_t1_0 c_t1_1 c_t1_2 c_t1_3 c_t2_0 c_t2_1 c_t2_2 c_t2_3
+ c_t3_0 c_t3_1 c_t3_2 c_t3_3 c_t4_0 c_t4_1 c_t4_2 c_t4_3
+ c_b8 c_b16 c_b4 c_b2 c_b1 c_b1d vref vdd vss

* capacitors and input switches
Xarray top in gate t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3
+ t4_0 t4_1 t4_2 t4_3 b8 b16 b4 b2 b1 b1d vss dacarray

* sampled bottom-plate drivers
Xd_t1_0 c_t1_0 en enb t1_0 vref vdd vss dacdrv
Xd_t1_1 c_t1_1 en enb t1_1 vref vdd vss dacdrv
Xd_t1_2 c_t1_2 en enb t1_2 vref vdd vss dacdrv
Xd_t1_3 c_t1_3 en enb t1_3 vref vdd vss dacdrv
Xd_t2_0 c_t2_0 en enb t2_0 vref vdd vss dacdrv
Xd_t2_1 c_t2_1 en enb t2_1 vref vdd vss dacdrv
Xd_t2_2 c_t2_2 en enb t2_2 vref vdd vss dacdrv
Xd_t2_3 c_t2_3 en enb t2_3 vref vdd vss dacdrv
Xd_t3_0 c_t3_0 en enb t3_0 vref vdd vss dacdrv
Xd_t3_1 c_t3_1 en enb t3_1 vref vdd vss dacdrv
Xd_t3_2 c_t3_2 en enb t3_2 vref vdd vss dacdrv
Xd_t3_3 c_t3_3 en enb t3_3 vref vdd vss dacdrv
Xd_t4_0 c_t4_0 en enb t4_0 vref vdd vss dacdrv
Xd_t4_1 c_t4_1 en enb t4_1 vref vdd vss dacdrv
Xd_t4_2 c_t4_2 en enb t4_2 vref vdd vss dacdrv
Xd_t4_3 c_t4_3 en enb t4_3 vref vdd vss dacdrv
Xd_b8 c_b8 en enb b8 vref vdd vss dacdrv

* held bottom-plate drivers
Xh_b16 c_b16 b16 vref vdd vss dachold
Xh_b4 c_b4 b4 vref vdd vss dachold
Xh_b2 c_b2 b2 vref vdd vss dachold
Xh_b1 c_b1 b1 vref vdd vss dachold
Xh_b1d c_b1d b1d vref vdd vss dachold

* wire estimates, enables run the length of the half
CWen en vss 30f
CWenb enb vss 30f
.ends dachalf
