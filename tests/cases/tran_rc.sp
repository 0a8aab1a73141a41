* tran_rc: the RC low-pass of ac_rc.sp driven by a 1 V, 2 kHz sine; writes tran_rc.txt
* kept from 1.5 ms (9.4 time constants of 159 us, settled) to 3.5 ms: 4 periods
V1 in 0 dc 0 sin(0 1 2k)
R1 in out 1.59155k
C1 out 0 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 3.5m 1.5m
wrdata tran_rc.txt v(out)
.endc
.end
