* core_gain: open-loop gain of the core at 1 mA

* --- force: supply and enable through source impedances; mid trim code 64
VINS  vin_s 0 dc {vdd}
RVIN  vin_s vin 0.5
REN   vin en_vin 1k
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VTRH  trh_s 0 dc 1.2
RTRH  trh_s trh 1k
RTRL  0 trl 1k

* --- bias currents from mirrors: 5 uA sunk from IB_EA, 2.5 uA into IB_DAC, 20 MOhm beside each
IEA   ib_ea 0 dc 5u
REA   ib_ea 0 20meg
IDAC  vin ib_dac dc 2.5u
RDAC  vin ib_dac 20meg

* --- dut
XCORE vin 0 vout fb vref en_vin ib_ea ib_dac trh trl trl trl trl trl trl
+     trl trh trh trh trh trh trh core

* --- feedback at DC only: VOUT / 2 through 1 GH, the input driven through 1 F above 1 mHz
RFT   vout fbd 60k
RFB   fbd 0 60k
LFB   fbd fb 1e9
CFB   fb fac 1
VAC   fac 0 dc 0 ac 1

* --- load: 100 pF of cmim (10 x 10 pF) and 1 mA
XCL0 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL1 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL2 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL3 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL4 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL5 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL6 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL7 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL8 vout 0 cap_cmim w=81.6u l=81.6u m=1
XCL9 vout 0 cap_cmim w=81.6u l=81.6u m=1
BLOAD vout 0 I = 1m*0.5*(1+tanh((v(vout)-1)/0.02))

* --- measure
.control
op
let core_vout_v = v(vout)
echo "core_vout_v = $&core_vout_v"
ac dec 10 0.1 10
let g = db(v(vout)/v(fb))
meas ac core_gain_db find g at=0.1
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
