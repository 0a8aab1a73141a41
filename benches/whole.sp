* whole: kitreg from EN to a calibrated 1.2 V, every analog block and the FSM as transistors
* From a DC start with EN low (VIN = {vdd}), EN rises at 0.5 us; CLK runs at 2 MHz until
* 23 us, then stops. The 0.5 mA load draws only once VOUT passes 1 V (R10). After calibration
* the load steps 0.5 -> 0.1 mA (24 us), 0.1 -> 1 mA (26 us) and back to 0.5 mA (28 us), with
* 1 us edges, to show that the code is kept through the step with the clock stopped (R5).
* Prints: vout_before_en_mv (at 0.45 us, R3), t_ready_us (EN to DONE with VOUT in band),
* vout_err_mv (VOUT - 1.2 V, mean over 23.1 to 23.9 us at 0.5 mA), iq_ua (VIN current less
* the load current over the same window, comparator and FSM stopped), vout_peak_v (whole
* run), code, code_second_trial (the code 5.5 us before DONE, while bit 5 is tried: 96 or
* 32 once the search has left 64), code_kept (1 when the code and DONE at 30.4 us equal
* those at 23.9 us), ibcmp_peak_v (highest IB_CMP node from 23 us, after DONE: it feeds lv
* devices and must stay below 1.32 V).
* The run takes about 20 minutes of one core (the kit cells' edges need small steps).

* --- solver: the kit's standard cells switch in 0.1 ns; with the default charge tolerance
* ngspice stops on 'timestep too small' at clock edges, and with time steps up to 20 ns it
* stopped at the POR's release (see the project's failure notes): chgtol 1e-17, steps <= 2 ns.
* KLU: Sparse 1.3 spent 78% of the run factoring this matrix; KLU runs it about 6x faster.
.options chgtol=1e-17 klu

* --- include: the top level; signoff supplies the leaf cells and the kit's models
.include design/kitreg/kitreg.spice

* --- force: supply, reference, enable and clock, each through a real source impedance
* VIN through 10 mOhm: with 0.1 Ohm or more, ngspice stopped ('timestep too small', node vin)
* where Newton's steps on VIN carry the kit resistors on VIN past their vmax clamp (failure notes)
VINS  vin_s 0 dc {vdd}
RVIN  vin_s vin 10m
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc 0 pwl(0 0 0.5u 0 0.505u {vlogic})
REN   en_s en 1k
VCLKS clk_s 0 dc 0 pulse(0 {vlogic} 0.5u 5n 5n 245n 500n 45)
RCLK  clk_s clk 1k

* --- dut
XDUT vin 0 vout vref en clk done kitreg

* --- load: 100 pF of cmim (10 x 10 pF) and a current that draws only once VOUT passes 1 V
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
VILP  iprof 0 pwl(0 0.5m 24u 0.5m 25u 0.1m 26u 0.1m 27u 1m 28u 1m 29u 0.5m)
RILP  iprof 0 1meg
VLM   vout vout_l dc 0
BLOAD vout_l 0 I = v(iprof)*0.5*(1+tanh((v(vout_l)-1)/0.02))

.save v(vout) v(done) v(en) i(vins) i(vlm) v(xdut.ib_cmp)
+ v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* --- measure
.control
* the DC start with EN low: with EN low most of the FSM and comparator sit unpowered and the
* matrix is near singular, so gmin and source stepping fail under KLU; a 100 us transient
* from the sources switched on at once settles it instead (VOUT 80 uV at tt against 39.6 mV
* after ngspice's default 10 us fallback: the 100 pF load still held charge)
optran 0 0 0 100n 100u 0
tran 20n 30.5u 0 2n
let code_v = (v(xdut.trim6) gt 0.6)*64 + (v(xdut.trim5) gt 0.6)*32 + (v(xdut.trim4) gt 0.6)*16
let code_v = code_v + (v(xdut.trim3) gt 0.6)*8 + (v(xdut.trim2) gt 0.6)*4
let code_v = code_v + (v(xdut.trim1) gt 0.6)*2 + (v(xdut.trim0) gt 0.6)
let err_v = abs(v(vout) - 1.2)
meas tran vbefore find v(vout) at=0.45u
meas tran tdone when v(done)=0.6 rise=1
meas tran tout when err_v=0.012 cross=last from=0.5u to=23.9u
meas tran vavg avg v(vout) from=23.1u to=23.9u
meas tran ivin avg i(vins) from=23.1u to=23.9u
meas tran iload avg i(vlm) from=23.1u to=23.9u
meas tran vpeak max v(vout)
meas tran code1 find code_v at=23.9u
meas tran code2 find code_v at=30.4u
meas tran done1 find v(done) at=23.9u
meas tran done2 find v(done) at=30.4u
meas tran ibcmp max v(xdut.ib_cmp) from=23u to=30.5u
let vout_before_en_mv = 1000*vbefore
let vout_err_mv = 1000*(vavg - 1.2)
let t_ready_us = 1e6*(tdone - 0.5u)
if tout > tdone
  let t_ready_us = 1e6*(tout - 0.5u)
end
let iq_ua = 1e6*(-ivin - iload)
let vout_peak_v = vpeak
let code = code1
* the FSM decides one bit every 2 clocks (1 us) and raises DONE with the last: the second
* trial code stands from 6 us to 5 us before DONE
let t_second = tdone - 5.5u
meas tran code_t2 find code_v at=$&t_second
let code_second_trial = code_t2
let code_kept = (code1 eq code2) * (done1 gt 0.6) * (done2 gt 0.6)
let ibcmp_peak_v = ibcmp
echo "vout_before_en_mv = $&vout_before_en_mv"
echo "t_ready_us = $&t_ready_us"
echo "vout_err_mv = $&vout_err_mv"
echo "iq_ua = $&iq_ua"
echo "vout_peak_v = $&vout_peak_v"
echo "code = $&code"
echo "code_second_trial = $&code_second_trial"
echo "code_kept = $&code_kept"
echo "ibcmp_peak_v = $&ibcmp_peak_v"
.endc
.end
