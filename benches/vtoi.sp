* vtoi: V-to-I loop margin in bias

* --- force: supply, EN and VREF, each through a source impedance; AC on VREF
VIN   vin_s 0 dc {vdd}
RVIN  vin_s vin 10
VEN   en_s 0 dc {vlogic}
REN   en_s en 1k
VREF  vref_s 0 dc 0.6 ac 1
RREF  vref_s vref 1k
VOUT  vout_s 0 dc 1.2
RVOUT vout_s vout 10

* --- dut: bias with its estimated wire loads (wrapper bias_wl, made by make xsch)
.include work/xsch/wireloads.spice
XDUT vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por en_off bias_wl
* EN_OFF's next stage: the por's hv reset NMOS gate
XLOFF 0 en_off 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* --- loads: kit devices standing for the blocks' input diodes
XLEA  ib_ea  ib_ea  vin  vin  sg13_hv_pmos w=10u l=2u ng=2 m=1
XLCMP ib_cmp ib_cmp vout vout sg13_lv_pmos w=4u  l=2u ng=1 m=1
XLPOR ib_por ib_por vout vout sg13_lv_pmos w=1u  l=2u ng=1 m=1
XLDAC ib_dac ib_dac 0    0    sg13_lv_nmos w=2u  l=4u ng=1 m=1

.save v(xdut.xi.vr) v(vref) v(xdut.xi.rs)

* --- measure
.control
op
let vr_op = v(xdut.xi.vr)
echo "op: VR = $&vr_op V"
if vr_op < 0.5
  echo "vtoi: the V-to-I is not running"
  quit 1
end
ac dec 50 1k 1g
let h = v(xdut.xi.vr) / v(vref)
let t = h / (1 - h)
let tmag = mag(t)
let tph = 180 / PI * cph(t)
let tdb = db(t)
meas ac vtoi_dc_gain_db find tdb at=1k
meas ac vtoi_fu_hz when tmag=1 fall=1
meas ac ph_fu find tph when tmag=1 fall=1
let vtoi_pm_deg = 180 + ph_fu
echo "vtoi_pm_deg = $&vtoi_pm_deg"
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
