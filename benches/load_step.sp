* load_step: VOUT through a 0.1 to 1 mA step and back

* --- force: the outside world, each through a source impedance
VINS  vin_s 0 dc {vdd}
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
VILD  ild 0 dc 1e-4 pwl(0 1e-4 20u 1e-4 21u 1e-3 60u 1e-3 61u 1e-4)
BLOAD vout 0 I = v(ild)*0.5*(1+tanh((v(vout)-1)/0.02))

.save v(vout) v(ild)

* --- measure
.control
tran 5n 100u 0 20n
meas tran v_lo find v(vout) at=19.9u
meas tran v_min min v(vout) from=20u to=59u
meas tran v_hi find v(vout) at=59.9u
meas tran v_max max v(vout) from=60u to=100u
meas tran vout_peak_v max v(vout) from=0 to=100u
let undershoot_mv = (v_lo - v_min)*1000
let overshoot_mv = (v_max - v_hi)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) v(ild)
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
