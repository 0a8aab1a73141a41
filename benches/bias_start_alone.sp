* bias_start_alone: the bias's start-up, the drawn bias alone (bias_start's deck with the bias
* placed bare, so that its own configuration simulates its extraction, and a nodeset)
*
* bias_start: bias start-up from a VIN ramp

* --- force: VIN ramp, EN and VREF from outside, each through a source impedance
VIN   vin_s 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
RVIN  vin_s vin 10
VEN   en_s 0 dc {vlogic}
REN   en_s en 1k
VREF  vref_s 0 dc 0.6
RREF  vref_s vref 1k
* VOUT rail of the lv loads: 1.2 V, rising with VIN, through the regulator's output impedance
VOUT  vout_s 0 dc 1.2 pwl(0 0 1u 0 11u 1.2)
RVOUT vout_s vout 10

* --- dut: the bias as drawn, its extraction
XDUT vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por en_off bias
* EN_OFF's next stage: the por's hv reset NMOS gate
XLOFF 0 en_off 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* --- loads: kit devices standing for the blocks' input diodes
XLEA  ib_ea  ib_ea  vin  vin  sg13_hv_pmos w=10u l=2u ng=2 m=1
XLCMP ib_cmp ib_cmp vout vout sg13_lv_pmos w=4u  l=2u ng=1 m=1
XLPOR ib_por ib_por vout vout sg13_lv_pmos w=1u  l=2u ng=1 m=1
XLDAC ib_dac ib_dac 0    0    sg13_lv_nmos w=2u  l=4u ng=1 m=1

* the started state as the operating point's first guess: the bias has a second, dead operating
* point, and with the extraction's fingers as parallel devices ngspice's op found it at ss (gmin
* and source stepping failed; merged, the same fingers converged to the started state). Only
* the op at VIN = {vdd} is steered: at the ramp's start VIN is 0 and the solution is unique.
.nodeset v(xdut.vp)={vdd-1.1} v(xdut.vn)=0.66 v(xdut.rs)=0.06 v(xdut.x)=0 v(xdut.y)={vdd}
+ v(xdut.si)=0.66 v(xdut.no)=0.84 v(xdut.noc)=0.84 v(xdut.g2)={vdd-1.14} v(xdut.oa)=1.45
+ v(xdut.da)=0.87 v(xdut.tail)={vdd-0.66} v(xdut.vr)=0.6 v(xdut.en1)={vdd} v(xdut.enb1)=0
+ v(en_off)=0

.save v(xdut.rs) v(xdut.x) v(en_vin) v(vin)

* --- measure
.control
* operating point of the started state, at VIN = {vdd} and EN high
op
let vrs_op = v(xdut.rs)
let x_op = v(xdut.x)
echo "op: V(RS) = $&vrs_op V, X = $&x_op V"
set vrs_op = "$&vrs_op"
if vrs_op < 0.02
  echo "bias_start: the operating point is not the started state"
  quit 1
end
* start-up: VIN 0 to {vdd} in 10 us from 1 us, EN high throughout
tran 10n 21u
meas tran vrs_end find v(xdut.rs) at=21u
if vrs_end < 0
  quit 1
end
let ibias_ratio = vrs_end / $vrs_op
echo "ibias_ratio = $&ibias_ratio"
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
