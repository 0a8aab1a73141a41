* por: reset release and reset of the por

* --- solver: kit-cell edges at RST_N need tight charge control; VIN through 10 mOhm.
* chgtol 1e-15 gave the thresholds of 1e-17 within 0.1 mV at tt, ss and ff; 1e-14 stopped at
* ss, at the EN low of part A (failure notes)
.option chgtol=1e-15

* --- part A: force, each through a source impedance
VINA   vina_s 0 dc {vdd}
RVINA  vina_s vina 10m
VENA   ena_s 0 pwl(0 {vlogic} 125u {vlogic} 125.005u 0 125.5u 0 125.505u {vlogic}
+                  135u {vlogic} 135.005u 0 140u 0 140.005u {vlogic})
RENA   ena_s ena 1k
VREFA  vrefa_s 0 dc 0.6
RREFA  vrefa_s vrefa 1k
* VREF net of the top level: wire and the ea's and comparator's gates, estimated
XCREFA vrefa 0 cparasitic C=200f
VOUTA  vouta_s 0 pwl(0 0 1u 0 51u 1.3 61u 1.3 111u 0.3 112u 0.3 115u 1.2)
ROUTA  vouta_s vouta 100

* bias and por with their estimated wire loads (wrappers <block>_wl, made by make xsch)
.include work/xsch/wireloads.spice
XBA vina 0 vrefa ena en_vina ib_eaa ib_daca ib_cmpa ib_pora en_offa bias_wl
XPA vouta 0 vina vrefa en_offa ib_pora rst_na por_wl
* loads of the other bias outputs: kit devices standing for the blocks' input diodes
XLEAA  ib_eaa  ib_eaa  vina  vina  sg13_hv_pmos w=10u l=2u ng=2 m=1
XLCMPA ib_cmpa ib_cmpa vouta vouta sg13_lv_pmos w=4u  l=2u ng=1 m=1
XLDACA ib_daca ib_daca 0     0     sg13_lv_nmos w=2u  l=4u ng=1 m=1
* RST_N into the reset synchroniser
XFA1 qa1 qna1 0 0 rst_na vouta 0 sg13g2_dfrbp_1
XFA2 qa2 qna2 0 0 rst_na vouta 0 sg13g2_dfrbp_1

* --- part B: slow VIN ramp with VOUT and EN up
VINB   vinb_s 0 pwl(0 0 5u 0 205u {vdd})
RVINB  vinb_s vinb 10m
VENB   enb_s 0 dc {vlogic}
RENB   enb_s enb 1k
VREFB  vrefb_s 0 dc 0.6
RREFB  vrefb_s vrefb 1k
XCREFB vrefb 0 cparasitic C=200f
VOUTB  voutb_s 0 dc 1.2
ROUTB  voutb_s voutb 100

XBB vinb 0 vrefb enb en_vinb ib_eab ib_dacb ib_cmpb ib_porb en_offb bias_wl
XPB voutb 0 vinb vrefb en_offb ib_porb rst_nb por_wl
XLEAB  ib_eab  ib_eab  vinb  vinb  sg13_hv_pmos w=10u l=2u ng=2 m=1
XLCMPB ib_cmpb ib_cmpb voutb voutb sg13_lv_pmos w=4u  l=2u ng=1 m=1
XLDACB ib_dacb ib_dacb 0     0     sg13_lv_nmos w=2u  l=4u ng=1 m=1
XFB1 qb1 qnb1 0 0 rst_nb voutb 0 sg13g2_dfrbp_1
XFB2 qb2 qnb2 0 0 rst_nb voutb 0 sg13g2_dfrbp_1

.save v(vouta) v(rst_na) v(vinb) v(rst_nb) i(vouta) i(vina)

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
* released again before the EN pulses
meas tran rst_before_en find v(rst_na) at=124u
if rst_before_en < 0.6
  echo "por: RST_N not released before the EN pulses"
  quit 1
end
* 0.5 us EN low pulse at 125 us: RST_N must stay high
meas tran rst_min_glitch min v(rst_na) from=125u to=134u
let por_en_glitch_ok = rst_min_glitch gt 0.6
echo "por_en_glitch_ok = $&por_en_glitch_ok"
* 5 us EN low from 135 us (edge midpoint 135.0025 us): time until RST_N fell
meas tran t_en_reset when v(rst_na)=0.6 fall=1 td=134u
let por_en_reset_us = (t_en_reset - 135.0025e-6) * 1e6
echo "por_en_reset_us = $&por_en_reset_us"
* part B: VIN at which RST_N rises
meas tran por_vin_ok_v find v(vinb) when v(rst_nb)=0.6 rise=1
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
