* ac_rc: RC low-pass for the tests of model/measure.py; writes ac_rc.txt and ac_rc_noise.txt
* R = 1.59155 kOhm, C = 100 nF: pole at 1/(2 pi R C) = 1.000 kHz; 27 C for the noise
V1 in 0 dc 0 ac 1
R1 in out 1.59155k
C1 out 0 100n
.options temp=27
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1 1e8
wrdata ac_rc.txt v(out)
noise v(out) V1 dec 10 10 1e6
setplot noise1
wrdata ac_rc_noise.txt onoise_spectrum
.endc
.end
