# Sampling distortion testbench start

## Failure

This failure belongs to the trial networks of the note Sampling logic rail, which were not adopted. Once bootsw_thd started from the all-zero point with ramped supplies (design review, finding J3), it read -45.4 dBc at fast on the cells of d5f8593 (run in an export of that commit) and -41.2 dBc on those of 4ac153c, against -70 dBc. The top plate, which should sit at vx through sampctl's switch, wandered between 0.48 V and 0.75 V, and the switch gate ts sat only 0.4 V above vx.

## Cause

The testbench raises samp once, 250 ns into the run, and then tracks for 30 us. The top-plate switch's boost capacitor is charged to vlow only while samp is low, and vlow then stood at about 0.25 V, because it takes 3 to 5 us to settle from zero (see the note Sampling logic rail). The boost was never recharged, so the switch was barely on.

## Fix

samp now rises at 6 us and the clock at 6.2 us, after vlow has settled at every corner. The analysis window still starts at 10 us. On the cells of 91fcc82 bootsw_thd read -104.6 dBc at typical, -103.0 dBc at slow and -82.5 dBc at fast (build/thd_G_CORNER), and signoff printed no note on the operating point. The landed network's bootsw_thd starts from the all-zero point as well (design review, finding J3), and its boost charges from vdd, which is up by 200 ns.
