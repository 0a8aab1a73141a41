* whole_dips: kitreg calibrated from EN with VIN steady, then a VIN droop within the operating
* range and a brown-out below it

* --- solver: as whole and whole_modes (kit-cell edges need tight charge control): chgtol
* 1e-16, steps of at most 10 ns, the clock's vertices below
* ngspice's own sparse solver, not KLU, with pivoting at a relative threshold of 1e-2 (default
* 1e-3): with the divider and the comparator drawn, KLU stopped ('timestep too small') at the
* por's release in whole_modes (9.74 and 33.09 us) and in whole_dips (3.455 us, a singular
* matrix named at an internal node of the bias's M2A). In scratch runs to just past each
* stop, the sparse solver ran past 3.455 us (without this pivoting) and 9.74 us (with it);
* KLU with it ran past 3.455 and 33.09 us but not 9.74 us (failure notes)
.options chgtol=1e-16 rshunt=1e12 pivrel=1e-2

* --- include: the top level and the wire-load wrappers of the blocks it places as their
* schematics (make xsch); signoff supplies the leaf cells and the kit's models
.include design/kitreg/kitreg.spice
.include work/xsch/wireloads.spice

* --- force: a DC start with EN low and VIN at {vdd}; EN rises at 0.5 us and the search runs
* (DONE 14 us after EN at tt, 16 us at ss), the clock running throughout; at td, with the load
* at 0.5 mA, VIN dips twice:
*   D   a droop within the operating range: {vdd} to 2.7 V over 1 us, 2 us at 2.7 V, back over
*       1 us; nothing may change, VOUT back in band 1 us after VIN's return
*   B   a brown-out, the same way to 2.2 V: the por's VIN check (2.45 to 2.51 V) resets the FSM,
*       and a fresh search runs after VIN's return
.param td = 22u
.param tb = {td + 6u}
.param tend = {tb + 19u}
.param vdroop = 2.7
.param vbrown = 2.2
* the same times for the measures
.csparam td = {td}
.csparam tb = {tb}
.csparam tend = {tend}
.csparam vinmax = {vdd}
* steps of at most 10 ns; at each clock edge CLK's vertices (below) set breakpoints 1 ns apart
.param tstepmax = 10n
VINS  vin_s 0 dc {vdd} pwl(0 {vdd}
+ {td} {vdd} {td + 1u} {vdroop} {td + 3u} {vdroop} {td + 4u} {vdd}
+ {tb} {vdd} {tb + 1u} {vbrown} {tb + 3u} {vbrown} {tb + 4u} {vdd})
RVIN  vin_s vin 10m
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc 0 pwl(0 0 0.5u 0 0.505u {vlogic})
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
* DC start with EN low: a 100 us settling run from the sources switched on
optran 0 0 0 100n 100u 0
run
let code_v = (v(xdut.trim6) gt 0.6)*64 + (v(xdut.trim5) gt 0.6)*32 + (v(xdut.trim4) gt 0.6)*16
let code_v = code_v + (v(xdut.trim3) gt 0.6)*8 + (v(xdut.trim2) gt 0.6)*4
let code_v = code_v + (v(xdut.trim1) gt 0.6)*2 + (v(xdut.trim0) gt 0.6)
* the search after EN: DONE at least 1.5 us before the window before td, the code read there
meas tran tdone when v(done)=0.6 rise=1
let w1a = td - 1.0u
let w1b = td - 0.2u
meas tran vavg1 avg v(vout) from=$&w1a to=$&w1b
meas tran code1 find code_v at=$&w1b
meas tran done1 find v(done) at=$&w1b
let dips_cal_done = (done1 gt 0.6) * (tdone lt w1a - 1.5u)
let dips_t_done_us = 1e6*(tdone - 0.5u)
let dips_cal_vout_err_mv = 1000*(vavg1 - 1.2)
let dips_cal_code = code1
echo "dips_cal_done = $&dips_cal_done"
echo "dips_t_done_us = $&dips_t_done_us"
echo "dips_cal_vout_err_mv = $&dips_cal_vout_err_mv"
echo "dips_cal_code = $&dips_cal_code"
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
let droop_kept = dips_cal_done * (d_rstn gt 0.6) * (d_done gt 0.6) * (d_code eq code1)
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
* of the search before the dips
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
wrdata dips.txt v(vout) v(done) code_v v(vin) v(xdut.en_vin) v(xdut.rst_n)
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.tran 20n {tend} 0 {tstepmax}
.end
