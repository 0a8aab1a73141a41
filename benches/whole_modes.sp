* whole_modes: kitreg through a VIN ramp with EN high, then EN low pulses short and long, then
* a VIN droop within the operating range and a brown-out below it

* --- solver: kit-cell edges need tight charge control; KLU for speed. chgtol 1e-16 with steps
* of at most 10 ns and the clock's vertices below, with the blocks' wire loads, gave the codes,
* VOUT (within 0.01 mV) and DONE edges of the run before the loads; 1e-15 stopped in the VIN
* ramp (failure notes)
.options chgtol=1e-16 klu rshunt=1e12

* --- include: the top level and the wire-load wrappers of the blocks it places as their
* schematics (make xsch); signoff supplies the leaf cells and the kit's models
.include design/kitreg/kitreg.spice
.include work/xsch/wireloads.spice

* --- force: VIN ramps over tramp from 0.5 us with EN high and the clock running throughout;
* after the first calibration (DONE 11 us after the ramp's end at tt) EN falls four times. The
* bias's EN filter turns the regulator off and resets the FSM only after EN has been low for
* 1.5 to 4.2 us (2.6 us at tt):
*   P1  2.0 us low at tramp + 14 us, after DONE: shorter than the filter, nothing may change
*   P2  4.0 us low at tramp + 17 us, after DONE: the regulator off and the FSM reset, then a
*       fresh search from a partly charged VOUT
*   P3  3.5 us low at tramp + 30.5 us, in mid-search (about the second decision): off and
*       reset again, then a fresh search
*   P4  0.5 us low at tramp + 43.5 us, in mid-search of that last search: nothing may change
* then, once that search has ended (the load at 0.5 mA, the clock running), VIN dips twice:
*   D   a droop within the operating range: {vdd} to 2.7 V over 1 us, 2 us at 2.7 V, back over
*       1 us; nothing may change, VOUT back in band 1 us after VIN's return
*   B   a brown-out, the same way to 2.2 V: the por's VIN check (2.45 to 2.51 V) resets the FSM,
*       and a fresh search runs after VIN's return
.param tramp = 10u
.param ta = {tramp + 0.5u}
.param td = {ta + 51.5u}
.param tb = {td + 6u}
.param tend = {tb + 19u}
.param vdroop = 2.7
.param vbrown = 2.2
* the same times for the measures
.csparam ta = {ta}
.csparam td = {td}
.csparam tb = {tb}
.csparam tend = {tend}
.csparam vinmax = {vdd}
* steps of at most 10 ns; at each clock edge CLK's vertices (below) set breakpoints 1 ns apart
.param tstepmax = 10n
VINS  vin_s 0 dc 0 pwl(0 0 0.5u 0 {ta} {vdd}
+ {td} {vdd} {td + 1u} {vdroop} {td + 3u} {vdroop} {td + 4u} {vdd}
+ {tb} {vdd} {tb + 1u} {vbrown} {tb + 3u} {vbrown} {tb + 4u} {vdd})
RVIN  vin_s vin 10m
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc {vlogic} pwl(0 {vlogic}
+ {ta + 13.5u} {vlogic} {ta + 13.505u} 0 {ta + 15.5u} 0 {ta + 15.505u} {vlogic}
+ {ta + 16.5u} {vlogic} {ta + 16.505u} 0 {ta + 20.5u} 0 {ta + 20.505u} {vlogic}
+ {ta + 30u} {vlogic} {ta + 30.005u} 0 {ta + 33.5u} 0 {ta + 33.505u} {vlogic}
+ {ta + 43u} {vlogic} {ta + 43.005u} 0 {ta + 43.5u} 0 {ta + 43.505u} {vlogic})
REN   en_s en 1k
* CLK at 2 MHz from 0.5 us, 5 ns edges, throughout. A PWL with a vertex every 1 ns along each
* edge and 1, 2 and 4 ns after it: each vertex is a breakpoint, so no step crosses a kit-cell
* switching whole (the OSDI MOS models have no Newton limiting, and a step over a whole edge
* diverged: failure notes, the trace of the stops)
VCLKS clk_s 0 dc 0 pwl(
+ 0n 0 1n {0.2*vlogic} 2n {0.4*vlogic} 3n {0.6*vlogic} 4n {0.8*vlogic} 5n {vlogic}
+ 6n {vlogic} 7n {vlogic} 9n {vlogic} 250n {vlogic} 251n {0.8*vlogic} 252n {0.6*vlogic}
+ 253n {0.4*vlogic} 254n {0.2*vlogic} 255n 0 256n 0 257n 0 259n 0
+ 500n 0) r=0 td=0.5u
RCLK  clk_s clk 1k

* --- dut
XDUT vin 0 vout vref en clk done kitreg

* --- load: 100 pF of cmim (10 x 10 pF) and 0.5 mA drawn once VOUT passes 1 V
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
BLOAD vout 0 I = 0.5m*0.5*(1+tanh((v(vout)-1)/0.02))

.save v(vout) v(done) v(vin) v(en) v(xdut.en_vin) v(xdut.rst_n)
+ v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* --- measure
.control
* start with every supply at 0 V: a 10 us settling run
optran 0 0 0 100n 10u 0
run
let code_v = (v(xdut.trim6) gt 0.6)*64 + (v(xdut.trim5) gt 0.6)*32 + (v(xdut.trim4) gt 0.6)*16
let code_v = code_v + (v(xdut.trim3) gt 0.6)*8 + (v(xdut.trim2) gt 0.6)*4
let code_v = code_v + (v(xdut.trim1) gt 0.6)*2 + (v(xdut.trim0) gt 0.6)
* the ramp and the first search: DONE at least 1.5 us before the window (the comparator's
* turn-off has settled), the fresh code read just before P1
meas tran tdone when v(done)=0.6 rise=1
let w1a = ta + 12.6u
let w1b = ta + 13.4u
meas tran vavg1 avg v(vout) from=$&w1a to=$&w1b
meas tran code1 find code_v at=$&w1b
meas tran done1 find v(done) at=$&w1b
meas tran vpeak max v(vout)
let ramp_done = (done1 gt 0.6) * (tdone lt w1a - 1.5u)
let ramp_t_done_us = 1e6*(tdone - 0.5u)
let ramp_len_us = 1e6*(ta - 0.5u)
let ramp_vout_err_mv = 1000*(vavg1 - 1.2)
let ramp_code = code1
let ramp_vout_peak_v = vpeak
echo "ramp_done = $&ramp_done"
echo "ramp_t_done_us = $&ramp_t_done_us"
echo "ramp_len_us = $&ramp_len_us"
echo "ramp_vout_err_mv = $&ramp_vout_err_mv"
echo "ramp_code = $&ramp_code"
echo "ramp_vout_peak_v = $&ramp_vout_peak_v"
* P1 (short, after DONE): EN_VIN stays high, RST_N and DONE stay high, the code stays; VOUT
* in band from 0.2 to 1.0 us after EN's return
let p1a = ta + 13.5u
let p1b = ta + 16.5u
meas tran p1_envin min v(xdut.en_vin) from=$&p1a to=$&p1b
meas tran p1_rstn min v(xdut.rst_n) from=$&p1a to=$&p1b
meas tran p1_done min v(done) from=$&p1a to=$&p1b
meas tran p1_code find code_v at=$&p1b
let p1wa = ta + 15.7u
let p1wb = ta + 16.5u
meas tran vavg2 avg v(vout) from=$&p1wa to=$&p1wb
let p1_ok = (p1_envin gt 0.5*vinmax) * (p1_rstn gt 0.6) * (p1_done gt 0.6) * (p1_code eq code1)
* P2 (long, after DONE) and P3 (long, mid-search): EN_VIN and RST_N fall below 0.1 V during
* each (the regulator off and the FSM reset together), and DONE is low when P2 ends
let p2a = ta + 16.5u
let p2b = ta + 20.5u
meas tran p2_envin min v(xdut.en_vin) from=$&p2a to=$&p2b
meas tran p2_rstn min v(xdut.rst_n) from=$&p2a to=$&p2b
meas tran p2_done find v(done) at=$&p2b
let p3a = ta + 30u
let p3b = ta + 33.5u
meas tran p3_envin min v(xdut.en_vin) from=$&p3a to=$&p3b
meas tran p3_rstn min v(xdut.rst_n) from=$&p3a to=$&p3b
meas tran p3_code find code_v at=$&p3a
meas tran p3_dn find v(done) at=$&p3a
let en_long_reset = (p2_envin lt 0.1) * (p2_rstn lt 0.1) * (p2_done lt 0.6)
let en_long_reset = en_long_reset * (p3_envin lt 0.1) * (p3_rstn lt 0.1)
* P4 (short, mid-search): EN_VIN and RST_N stay high
let p4a = ta + 43u
let p4b = ta + 45u
meas tran p4_envin min v(xdut.en_vin) from=$&p4a to=$&p4b
meas tran p4_rstn min v(xdut.rst_n) from=$&p4a to=$&p4b
meas tran p4_code find code_v at=$&p4a
meas tran p4_dn find v(done) at=$&p4a
let en_short_kept = p1_ok * (p4_envin gt 0.5*vinmax) * (p4_rstn gt 0.6)
* mid-search: DONE low and the code away from the mid code's first trial when P3 and P4 begin
let en_mid_search = (p3_dn lt 0.6) * (p4_dn lt 0.6) * (p3_code ne 64) * (p4_code ne 64)
* the search after P3 (with P4 in it): DONE again before the window, VOUT in band, the fresh
* code within 1 LSB
meas tran tdone3 when v(done)=0.6 rise=1 from=$&p4b
let w3a = td - 1.0u
let w3b = td - 0.2u
meas tran vavg3 avg v(vout) from=$&w3a to=$&w3b
meas tran code3 find code_v at=$&w3b
meas tran done3 find v(done) at=$&w3b
let en_done = (done3 gt 0.6) * (p1_done gt 0.6) * (tdone3 lt w3a - 1u)
let e2 = 1000*(vavg2 - 1.2)
let e3 = 1000*(vavg3 - 1.2)
let en_vout_err_mv = e2
if abs(e3) > abs(e2)
  let en_vout_err_mv = e3
end
let en_code_dev = abs(code3 - code1)
if abs(p1_code - code1) > en_code_dev
  let en_code_dev = abs(p1_code - code1)
end
meas tran en_vpeak max v(vout) from=$&p1a to=$&td
let en_vout_peak_v = en_vpeak
let en_code = code3
let en_t_done3_us = 1e6*(tdone3 - ta)
echo "en_short_kept = $&en_short_kept"
echo "en_long_reset = $&en_long_reset"
echo "en_mid_search = $&en_mid_search"
echo "en_done = $&en_done"
echo "en_vout_err_mv = $&en_vout_err_mv"
echo "en_code = $&en_code"
echo "en_code_dev = $&en_code_dev"
echo "en_vout_peak_v = $&en_vout_peak_v"
echo "en_t_done3_us = $&en_t_done3_us"
echo "en_p3_code = $&p3_code"
echo "en_p4_code = $&p4_code"
* D (droop to 2.7 V): RST_N and DONE stay high and the code stays through it; VOUT's largest
* excursion from 1.2 V from 1 us after VIN's return to the brown-out, and through the droop
let dwa = td + 5u
meas tran d_rstn min v(xdut.rst_n) from=$&td to=$&tb
meas tran d_done min v(done) from=$&td to=$&tb
meas tran d_code find code_v at=$&tb
meas tran d_vmax max v(vout) from=$&dwa to=$&tb
meas tran d_vmin min v(vout) from=$&dwa to=$&tb
meas tran d_xmax max v(vout) from=$&td to=$&dwa
meas tran d_xmin min v(vout) from=$&td to=$&dwa
let droop_kept = (d_rstn gt 0.6) * (d_done gt 0.6) * (d_code eq code3)
let droop_vout_dev_mv = 1000*(d_vmax - 1.2)
if 1.2 - d_vmin > d_vmax - 1.2
  let droop_vout_dev_mv = 1000*(d_vmin - 1.2)
end
let droop_excursion_mv = 1000*(d_xmax - 1.2)
if 1.2 - d_xmin > d_xmax - 1.2
  let droop_excursion_mv = 1000*(d_xmin - 1.2)
end
let droop_rstn_min_v = d_rstn
echo "droop_kept = $&droop_kept"
echo "droop_rstn_min_v = $&droop_rstn_min_v"
echo "droop_vout_dev_mv = $&droop_vout_dev_mv"
echo "droop_excursion_mv = $&droop_excursion_mv"
* B (brown-out to 2.2 V): RST_N falls (the FSM reset), DONE low when VIN is back; then DONE
* rises again at least 1 us before the last window, VOUT in band there, the code within 1 LSB
* of the ramp's fresh search
let bra = tb + 4u
meas tran b_rstn min v(xdut.rst_n) from=$&tb to=$&bra
meas tran b_done find v(done) at=$&bra
meas tran tdone4 when v(done)=0.6 rise=1 from=$&bra
let w4a = tend - 1.0u
let w4b = tend - 0.2u
meas tran vavg4 avg v(vout) from=$&w4a to=$&w4b
meas tran code4 find code_v at=$&w4b
meas tran done4 find v(done) at=$&w4b
meas tran dip_vpeak max v(vout) from=$&td to=$&tend
let brown_reset = (b_rstn lt 0.1) * (b_done lt 0.6)
let brown_rstn_min_v = b_rstn
let brown_done = (done4 gt 0.6) * (tdone4 lt w4a - 1u)
let brown_t_done_us = 1e6*(tdone4 - bra)
let brown_vout_err_mv = 1000*(vavg4 - 1.2)
let brown_code = code4
let brown_code_dev = abs(code4 - code1)
let dip_vout_peak_v = dip_vpeak
echo "brown_reset = $&brown_reset"
echo "brown_rstn_min_v = $&brown_rstn_min_v"
echo "brown_done = $&brown_done"
echo "brown_t_done_us = $&brown_t_done_us"
echo "brown_vout_err_mv = $&brown_vout_err_mv"
echo "brown_code = $&brown_code"
echo "brown_code_dev = $&brown_code_dev"
echo "dip_vout_peak_v = $&dip_vout_peak_v"
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(vout) v(done) code_v v(en) v(xdut.en_vin) v(xdut.rst_n)
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.tran 20n {tend} 0 {tstepmax}
.end
