* whole_ramp: kitreg through a 10 us VIN ramp with EN high

* --- solver: kit-cell edges need tight charge control and steps of at most 2 ns; KLU for speed
.options chgtol=1e-17 klu

* --- include: the top level; signoff supplies the leaf cells and the kit's models
.include design/kitreg/kitreg.spice

* --- force: VIN ramps from 0.5 to 10.5 us; EN high and the clock running throughout
VINS  vin_s 0 dc 0 pwl(0 0 0.5u 0 10.5u {vdd})
RVIN  vin_s vin 10m
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 dc {vlogic}
REN   en_s en 1k
* 2 MHz until 28 us
VCLKS clk_s 0 dc 0 pulse(0 {vlogic} 0.5u 5n 5n 245n 500n 55)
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

.save v(vout) v(done) v(vin)
+ v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)

* --- measure
.control
* start with every supply at 0 V: a 10 us settling run
optran 0 0 0 100n 10u 0
tran 20n 29u 0 2n
let code_v = (v(xdut.trim6) gt 0.6)*64 + (v(xdut.trim5) gt 0.6)*32 + (v(xdut.trim4) gt 0.6)*16
let code_v = code_v + (v(xdut.trim3) gt 0.6)*8 + (v(xdut.trim2) gt 0.6)*4
let code_v = code_v + (v(xdut.trim1) gt 0.6)*2 + (v(xdut.trim0) gt 0.6)
meas tran tdone when v(done)=0.6 rise=1
meas tran vavg avg v(vout) from=28.1u to=28.9u
meas tran vpeak max v(vout)
meas tran code1 find code_v at=28.9u
meas tran done1 find v(done) at=28.9u
let ramp_done = done1 gt 0.6
let ramp_t_done_us = 1e6*(tdone - 0.5u)
let ramp_vout_err_mv = 1000*(vavg - 1.2)
let ramp_code = code1
let ramp_vout_peak_v = vpeak
echo "ramp_done = $&ramp_done"
echo "ramp_t_done_us = $&ramp_t_done_us"
echo "ramp_vout_err_mv = $&ramp_vout_err_mv"
echo "ramp_code = $&ramp_code"
echo "ramp_vout_peak_v = $&ramp_vout_peak_v"
.endc
.end
