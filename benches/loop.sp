* loop: loop gain at {iload}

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
XCORE vin 0 vout fbx vref en_vin ib_ea ib_dac trh trl trl trl trl trl trl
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
BLOAD vout 0 I = {iload}*0.5*(1+tanh((v(vout)-1)/0.02))
* --- probe between the divider's FB (fb) and the ea input (fbx)
VPRB  fbx fb dc 0 ac 1
IPRB  0 fbx dc 0 ac 0

* --- measure
.control
op
let vout_dc_err_mv = (v(vout)-1.2)*1000
echo "vout_dc_err_mv = $&vout_dc_err_mv"
* voltage injection
ac dec 40 0.1 1g
let vfbx = v(fbx)
let vfb = v(fb)
* current injection
alter vprb acmag=0
alter iprb acmag=1
ac dec 40 0.1 1g
let ivp = i(vprb)
let tv = -ac1.vfb/ac1.vfbx
let ti = ivp/(1-ivp)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = cph(t)*180/pi
let fr = real(frequency)
let n = length(fr)
let gain_db = tdb[0]
let dc_phase_deg = tph[0]
echo "gain_db = $&gain_db"
echo "dc_phase_deg = $&dc_phase_deg"
* every unity-gain crossing, down or up: phase margin 180 + phase there
let pm = 1000
let fu = 0
let k = 1
while k < n
  if ((tdb[k-1] >= 0) & (tdb[k] < 0)) | ((tdb[k-1] < 0) & (tdb[k] >= 0))
    let w = tdb[k-1]/(tdb[k-1]-tdb[k])
    let phx = tph[k-1] + w*(tph[k]-tph[k-1])
    if fu = 0
      let fu = fr[k-1] + w*(fr[k]-fr[k-1])
    end
    if 180 + phx < pm
      let pm = 180 + phx
    end
  end
  let k = k + 1
end
* gain margin: -|T| at every -180 degree crossing above the first unity crossing; with no
* such crossing in the sweep, the bound -max|T| above the first unity crossing
let gm = 1000
let tmax = -1000
let k = 1
while k < n
  if fr[k] > fu
    if tdb[k] > tmax
      let tmax = tdb[k]
    end
    if ((tph[k-1] > -180) & (tph[k] <= -180)) | ((tph[k-1] < -180) & (tph[k] >= -180))
      let w = (tph[k-1]+180)/(tph[k-1]-tph[k])
      let gx = -(tdb[k-1] + w*(tdb[k]-tdb[k-1]))
      if gx < gm
        let gm = gx
      end
    end
  end
  let k = k + 1
end
if gm > 999
  let gm = -tmax
  echo "loop: no -180 degree crossing up to 1 GHz; gm_db is the bound -max|T| above f_u"
end
* no unity crossing, or positive feedback at DC: no margin is printed, so the row fails
if fu = 0
  echo "loop: no unity-gain crossing found"
else
  if abs(dc_phase_deg) > 90
    echo "loop: phase near DC is not that of negative feedback"
  else
    echo "pm_deg = $&pm"
    echo "gm_db = $&gm"
    echo "ugf_hz = $&fu"
  end
end
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tdb tph
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
