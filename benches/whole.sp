* whole: kitreg from EN to a calibrated output

* --- solver: kit-cell edges need tight charge control; KLU for speed. chgtol 1e-16 with steps
* of at most 10 ns and the clock's vertices below, with the blocks' wire loads, gave the codes,
* VOUT and DONE edges of the runs before the loads at tt, ss, ff and tt sample 1 (sample 2 ends
* one LSB lower with the loads); 1e-15 stopped at ss; a 1 TOhm shunt on every
* node carried ss past the clock edge that releases the FSM, where it stopped without
* (failure notes)
.options chgtol=1e-16 klu rshunt=1e12

* --- include: the top level and the wire-load wrappers of the blocks it places as their
* schematics (make xsch); signoff supplies the leaf cells and the kit's models
.include design/kitreg/kitreg.spice
.include work/xsch/wireloads.spice

* --- force: supply, reference, enable and clock, each through a real source impedance
* VIN through 10 mOhm: with 0.1 Ohm or more ngspice stopped at node vin
VINS  vin_s 0 dc {vdd}
RVIN  vin_s vin 10m
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc 0 pwl(0 0 0.5u 0 0.505u {vlogic})
REN   en_s en 1k
* CLK at 2 MHz from 0.5 us, 37 periods (the last falls at 18.755 us), 5 ns edges. A PWL with a
* vertex every 1 ns along each edge and 1, 2 and 4 ns after it: each vertex is a breakpoint, so
* no step crosses a kit-cell switching whole (the OSDI MOS models have no Newton limiting, and
* a step over a whole edge diverged: failure notes, the trace of the stops)
VCLKP clk_p 0 dc 0 pwl(
+ 0n 0 1n {0.2*vlogic} 2n {0.4*vlogic} 3n {0.6*vlogic} 4n {0.8*vlogic} 5n {vlogic}
+ 6n {vlogic} 7n {vlogic} 9n {vlogic} 250n {vlogic} 251n {0.8*vlogic} 252n {0.6*vlogic}
+ 253n {0.4*vlogic} 254n {0.2*vlogic} 255n 0 256n 0 257n 0 259n 0
+ 500n 0) r=0 td=0.5u
BCLKS clk_s 0 V = v(clk_p)*(time < 18.76u)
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
VILP  iprof 0 pwl(0 0.5m 20.5u 0.5m 21.5u 0.1m 22u 0.1m 23u 1m)
RILP  iprof 0 1meg
VLM   vout vout_l dc 0
BLOAD vout_l 0 I = v(iprof)*0.5*(1+tanh((v(vout_l)-1)/0.02))

.save v(vout) v(done) v(en) i(vins) i(vlm) v(xdut.ib_cmp)
+ v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* --- measure
.control
* DC start with EN low: a 100 us settling run from the sources switched on
optran 0 0 0 100n 100u 0
tran 20n 24.5u 0 10n
let code_v = (v(xdut.trim6) gt 0.6)*64 + (v(xdut.trim5) gt 0.6)*32 + (v(xdut.trim4) gt 0.6)*16
let code_v = code_v + (v(xdut.trim3) gt 0.6)*8 + (v(xdut.trim2) gt 0.6)*4
let code_v = code_v + (v(xdut.trim1) gt 0.6)*2 + (v(xdut.trim0) gt 0.6)
let err_v = abs(v(vout) - 1.2)
meas tran vbefore find v(vout) at=0.45u
meas tran tdone when v(done)=0.6 rise=1
meas tran tout when err_v=0.012 cross=last from=0.5u to=20.4u
meas tran vavg avg v(vout) from=19.6u to=20.4u
meas tran ivin avg i(vins) from=19.6u to=20.4u
meas tran iload avg i(vlm) from=19.6u to=20.4u
meas tran vpeak max v(vout)
meas tran code1 find code_v at=20.4u
meas tran code2 find code_v at=24.4u
meas tran done1 find v(done) at=20.4u
meas tran done2 find v(done) at=24.4u
meas tran ibcmp max v(xdut.ib_cmp) from=19.6u to=24.5u
* VOUT in the 1 us after DONE, as the comparator's bias turns off
let t_after = tdone + 1u
meas tran vdmax max v(vout) from=$&tdone to=$&t_after
meas tran vdmin min v(vout) from=$&tdone to=$&t_after
let vout_done_dev_mv = 1000*(vdmax - 1.2)
if 1.2 - vdmin > vdmax - 1.2
  let vout_done_dev_mv = 1000*(vdmin - 1.2)
end
let vout_before_en_mv = 1000*vbefore
let vout_err_mv = 1000*(vavg - 1.2)
let t_ready_us = 1e6*(tdone - 0.5u)
if tout > tdone
  let t_ready_us = 1e6*(tout - 0.5u)
end
let iq_ua = 1e6*(-ivin - iload)
let vout_peak_v = vpeak
let code = code1
* one bit a microsecond: the second trial stands from 6 to 5 us before DONE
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
echo "vout_done_dev_mv = $&vout_done_dev_mv"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(done) code_v v(en)
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
