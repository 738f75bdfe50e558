wrdata format of two saved vectors
V1 a 0 SIN(0 1 10k)
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
tran 1u 20u
wrdata pairs.txt v(a) v(b)
set wr_singlescale
wrdata single.txt v(a) v(b)
.endc
.end
