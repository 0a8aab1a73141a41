* psrr: supply rejection at 1 mA

* --- force: the outside world, each through a source impedance
VINS  vin_s 0 dc {vdd} ac 1
RVIN  vin_s vin 0.5
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc {vlogic}
REN   en_s en 1k
* comparator disabled (EN low, CLK low), as after calibration
VCENS cen_s 0 dc 0
RCEN  cen_s cen 1k
VCLKS clk_s 0 dc 0
RCLK  clk_s clk 1k
* trim at mid code 64: TRIM6 and TRIM_N5..TRIM_N0 high (1.2 V), the others at VSS
VTRH  trh_s 0 dc 1.2
RTRH  trh_s trh 1k
RTRL  0 trl 1k

* --- dut: bias, core, divider, the comparator as FB's and VREF's next stage; bias, divider
* and comparator with their estimated wire loads (wrappers <block>_wl, made by make xsch)
.include work/xsch/wireloads.spice
XBIAS vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por en_off bias_wl
* EN_OFF's next stage: the por's hv reset NMOS gate
XLOFF 0 en_off 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCORE vin 0 vout fb vref en_vin ib_ea ib_dac trh trl trl trl trl trl trl
+     trl trh trh trh trh trh trh core
XDIV  vout fb 0 divider_wl
XCMP  vout 0 fb vref clk cen ib_cmp cmp comparator_wl
* the por's input diode on VOUT, the next stage of IB_POR
XLPOR ib_por ib_por vout vout sg13_lv_pmos w=1u l=2u ng=1 m=1
* --- load: 100 pF of cmim (10 x 10 pF) and a current that draws once VOUT passes 1 V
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
.param iload=1e-3
BLOAD vout 0 I = {iload}*0.5*(1+tanh((v(vout)-1)/0.02))

* --- measure
.control
op
let vout_dc = v(vout)
echo "vout_v = $&vout_dc"
tf v(vout) vins
let psrr_dc_db = -db(abs(transfer_function))
echo "psrr_dc_db = $&psrr_dc_db"
ac dec 20 1 100meg
let h = v(vout)/v(vin)
let hdb = -db(h)
meas ac psrr_100k_db find hdb at=100k
meas ac psrr_1m_db find hdb at=1meg
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.txt hdb
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
