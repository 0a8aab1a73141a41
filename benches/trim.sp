* trim: input-referred trim over the codes

* --- force: the outside world, each through a source impedance
VINS  vin_s 0 dc {vdd}
RVIN  vin_s vin 0.5
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc {vlogic}
REN   en_s en 1k
* comparator disabled (EN low, CLK low)
VCENS cen_s 0 dc 0
RCEN  cen_s cen 1k
VCLKS clk_s 0 dc 0
RCLK  clk_s clk 1k
* trim inputs: the code is a swept DC source; TRIMk is bit k of it (0 or 1.2 V), TRIM_Nk its
* complement, each a source through 1 kOhm (the FSM's registers)
VCODE code 0 dc 64
BT6  t6_s 0 V = 1.2*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
BT5  t5_s 0 V = 1.2*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
BT4  t4_s 0 V = 1.2*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
BT3  t3_s 0 V = 1.2*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BT2  t2_s 0 V = 1.2*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BT1  t1_s 0 V = 1.2*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BT0  t0_s 0 V = 1.2*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BTN6 tn6_s 0 V = 1.2 - v(t6_s)
BTN5 tn5_s 0 V = 1.2 - v(t5_s)
BTN4 tn4_s 0 V = 1.2 - v(t4_s)
BTN3 tn3_s 0 V = 1.2 - v(t3_s)
BTN2 tn2_s 0 V = 1.2 - v(t2_s)
BTN1 tn1_s 0 V = 1.2 - v(t1_s)
BTN0 tn0_s 0 V = 1.2 - v(t0_s)
RT6  t6_s t6 1k
RT5  t5_s t5 1k
RT4  t4_s t4 1k
RT3  t3_s t3 1k
RT2  t2_s t2 1k
RT1  t1_s t1 1k
RT0  t0_s t0 1k
RTN6 tn6_s tn6 1k
RTN5 tn5_s tn5 1k
RTN4 tn4_s tn4 1k
RTN3 tn3_s tn3 1k
RTN2 tn2_s tn2 1k
RTN1 tn1_s tn1 1k
RTN0 tn0_s tn0 1k

* --- dut: bias, core, divider, the comparator as FB's and VREF's next stage; bias, divider
* and comparator with their estimated wire loads (wrappers <block>_wl, made by make xsch)
.include work/xsch/wireloads.spice
XBIAS vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por en_off bias_wl
* EN_OFF's next stage: the por's hv reset NMOS gate
XLOFF 0 en_off 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCORE vin 0 vout fb vref en_vin ib_ea ib_dac t6 t5 t4 t3 t2 t1 t0
+     tn6 tn5 tn4 tn3 tn2 tn1 tn0 core
XDIV  vout fb 0 divider_wl
XCMP  vout 0 fb vref clk cen ib_cmp cmp comparator_wl
* the por's input diode on VOUT, the next stage of IB_POR
XLPOR ib_por ib_por vout vout sg13_lv_pmos w=1u l=2u ng=1 m=1
* --- load: 0.5 mA once VOUT passes 1 V; the load capacitance plays no part at DC
.param iload=0.5e-3
BLOAD vout 0 I = {iload}*0.5*(1+tanh((v(vout)-1)/0.02))

* --- measure
.control
dc vcode 0 127 1
let err = v(fb) - v(vref)
let lo_mv = abs(err[64] - err[0])*1000
let hi_mv = abs(err[127] - err[64])*1000
let range_mv = lo_mv
if hi_mv < lo_mv
  let range_mv = hi_mv
end
let d = abs(err[1,127] - err[0,126])*1000
let step_max_mv = vecmax(d)
let step_min_mv = vecmin(d)
let dfb_dcode_sign = 1
if err[127] < err[0]
  let dfb_dcode_sign = -1
end
let err_mid_mv = err[64]*1000
echo "range_lo_mv = $&lo_mv"
echo "range_hi_mv = $&hi_mv"
echo "range_mv = $&range_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "dfb_dcode_sign = $&dfb_dcode_sign"
echo "err_mid_mv = $&err_mid_mv"
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
