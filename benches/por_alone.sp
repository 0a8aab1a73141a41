* por_alone: the por's thresholds, the drawn por alone
*
* The por with sources in place of the bias block: VREF at 0.6 V, its IB sunk at 0.5 uA (the
* bias's IB_POR) by a sink that, like the bias's NMOS mirror, saturates above about 0.15 V and
* turns off at 0 V, EN_OFF low (the regulator on). (An independent current source with a DC
* value only gave 0 A through the transient after optran's supply ramp.) Part A ramps VOUT up to 1.3 V, down to
* 0.3 V and up again (as in por.sp); part B ramps VIN with VOUT at 1.2 V. Figures: VOUT at the
* release (por_rise_v, the row) and at the reset (por_fall_v), VIN at the release
* (por_vin_ok_v). The EN filter's timing belongs to the bias and is por.sp's.

* --- solver: kit-cell edges at RST_N need tight charge control (por.sp: 1e-15); por.sp with the
* extracted por and the bias's schematic stopped at 1e-15 at ss and ff at the reset's release
* and ran through at 1e-17 (failure notes), so this deck takes 1e-17; 1e-15 was not tried here
.option chgtol=1e-17

* --- part A: force, each through a source impedance
VINA   vina_s 0 dc {vdd}
RVINA  vina_s vina 10m
VREFA  vrefa_s 0 dc 0.6
RREFA  vrefa_s vrefa 1k
* VREF net of the top level: wire and the ea's and comparator's gates, estimated
XCREFA vrefa 0 cparasitic C=200f
VOUTA  vouta_s 0 pwl(0 0 1u 0 51u 1.3 61u 1.3 111u 0.3 112u 0.3 115u 1.2)
ROUTA  vouta_s vouta 100
VOFFA  en_offa 0 dc 0
BIBA   ib_pora 0 I = 0.5u*(1 - exp(-max(v(ib_pora), 0)/0.05))

XPA vouta 0 vina vrefa en_offa ib_pora rst_na por
* RST_N into the reset synchroniser
XFA1 qa1 qna1 0 0 rst_na vouta 0 sg13g2_dfrbp_1
XFA2 qa2 qna2 0 0 rst_na vouta 0 sg13g2_dfrbp_1

* --- part B: slow VIN ramp with VOUT up
VINB   vinb_s 0 pwl(0 0 5u 0 205u {vdd})
RVINB  vinb_s vinb 10m
VREFB  vrefb_s 0 dc 0.6
RREFB  vrefb_s vrefb 1k
XCREFB vrefb 0 cparasitic C=200f
VOUTB  voutb_s 0 dc 1.2
ROUTB  voutb_s voutb 100
VOFFB  en_offb 0 dc 0
BIBB   ib_porb 0 I = 0.5u*(1 - exp(-max(v(ib_porb), 0)/0.05))

XPB voutb 0 vinb vrefb en_offb ib_porb rst_nb por
XFB1 qb1 qnb1 0 0 rst_nb voutb 0 sg13g2_dfrbp_1
XFB2 qb2 qnb2 0 0 rst_nb voutb 0 sg13g2_dfrbp_1

.save v(vouta) v(rst_na) v(vinb) v(rst_nb)

* --- measure
.control
* start: a 40 us settling run, the sources ramped over its first 20 us; VOUT unpowered
optran 0 0 0 10n 40u 20u
tran 20n 210u 0 20n
let hl = v(rst_na) - 0.5 * v(vouta)
* rising release, once VOUT passes 0.5 V (20.3 us): no lv logic switches below it
meas tran por_rise_v find v(vouta) when hl=0 rise=1 td=20.3u
* reset on the falling ramp (from 61 us)
meas tran por_fall_v find v(vouta) when hl=0 fall=1 td=61u
* released again at the end of part A
meas tran rst_end find v(rst_na) at=124u
if rst_end < 0.6
  echo "por_alone: RST_N not released again after VOUT's return"
  quit 1
end
* part B: VIN at which RST_N rises
meas tran por_vin_ok_v find v(vinb) when v(rst_nb)=0.6 rise=1
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
