* whole_ramp: kitreg through a VIN ramp with EN high

* --- solver: kit-cell edges need tight charge control and short steps (tstepmax); KLU for speed.
* chgtol 1e-16 gave the same figures as 1e-17 for the 10 us ramp at tt (with 1e-16 and 4 ns
* steps together it stopped at node vin)
.options chgtol=1e-16 klu

* --- include: the top level; signoff supplies the leaf cells and the kit's models
.include design/kitreg/kitreg.spice

* --- force: VIN ramps over tramp from 0.5 us; EN high and the clock running throughout
.param tramp = 10u
.param tend = {tramp + 19u}
* steps of at most 2 ns; a ramp of 100 us or longer (make ramp) at most 10 ns: about 1500 clock
* edges come before the power-on reset releases, each a breakpoint of CLK's source
.param tstepmax = {tramp < 100u ? 2n : 10n}
VINS  vin_s 0 dc 0 pwl(0 0 0.5u 0 {0.5u + tramp} {vdd})
RVIN  vin_s vin 10m
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc {vlogic}
REN   en_s en 1k
* 2 MHz until 17.5 us after the ramp
VCLKS clk_s 0 dc 0 pulse(0 {vlogic} 0.5u 5n 5n 245n 500n {floor((tramp + 17.5u)/0.5u + 0.5)})
* marker of the settled window, from 0.1 us after the clock stops
VMK   mk 0 dc 0 pwl(0 0 {tramp + 18.1u} 0 {tramp + 18.1001u} 1)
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

.save v(vout) v(done) v(vin) v(mk)
+ v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* --- measure
.control
* start with every supply at 0 V: a 10 us settling run
optran 0 0 0 100n 10u 0
run
let code_v = (v(xdut.trim6) gt 0.6)*64 + (v(xdut.trim5) gt 0.6)*32 + (v(xdut.trim4) gt 0.6)*16
let code_v = code_v + (v(xdut.trim3) gt 0.6)*8 + (v(xdut.trim2) gt 0.6)*4
let code_v = code_v + (v(xdut.trim1) gt 0.6)*2 + (v(xdut.trim0) gt 0.6)
meas tran tdone when v(done)=0.6 rise=1
meas tran tw when v(mk)=0.5 rise=1
let tw0 = tw
let tw1 = tw + 0.8u
meas tran vavg avg v(vout) from=$&tw0 to=$&tw1
meas tran vpeak max v(vout)
meas tran code1 find code_v at=$&tw1
meas tran done1 find v(done) at=$&tw1
let ramp_done = done1 gt 0.6
let ramp_t_done_us = 1e6*(tdone - 0.5u)
* the ramp's length, from the window's start
let ramp_len_us = 1e6*(tw - 18.1u)
let ramp_vout_err_mv = 1000*(vavg - 1.2)
let ramp_code = code1
let ramp_vout_peak_v = vpeak
echo "ramp_done = $&ramp_done"
echo "ramp_t_done_us = $&ramp_t_done_us"
echo "ramp_len_us = $&ramp_len_us"
echo "ramp_vout_err_mv = $&ramp_vout_err_mv"
echo "ramp_code = $&ramp_code"
echo "ramp_vout_peak_v = $&ramp_vout_peak_v"
rusage totalcputime
.endc
.tran 20n {tend} 0 {tstepmax}
.end
