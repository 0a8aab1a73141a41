* comp: input offset of the comparator (preamplifier + StrongARM + SR latch) at 2 MHz
* The comparator runs as in calibration: VDD from a 1.2 V source through the regulator's output
* impedance (2 Ohm; the 100 pF cmim left out, see below), IB from `bias` on VIN = {vdd}, CLK through a kit
* inverter as the FSM drives CMP_CLK, OUT into a kit flip-flop's D pin as the FSM's input.
* INN is VREF (0.6 V through 1 kOhm); INP comes through 30 kOhm (the divider's Thevenin) and
* ramps from -4 mV to +4 mV and back over 32 decisions each way (0.25 mV a decision). The
* offset is the mean of the two toggle points, INP - INN at the source, so the ramp's lag of
* half a step cancels: offset_mv > 0 means INP must sit above INN for OUT to rise.

* --- solver: the kit's standard cells switch in 0.1 ns; with the default charge tolerance
* ngspice stops on "timestep too small" at clock edges, and with steps up to 10 ns it still
* stopped in a third of the mismatch runs at ss, as the kit inverter that drives CMP_CLK
* starts to switch (see the project's failure notes): chgtol 1e-17, steps <= 1 ns
.options chgtol=1e-17

* --- force: supply, enable, clock, reference and input, each through a source impedance
VVOUT vout_s 0 dc 1.2
RVOUT vout_s vdd 2
* the load's 100 pF cmim is left off VDD: with it (or an ideal 100 pF) ngspice stopped at
* node vdd in most mismatch runs; without it the supply kick of the latch is larger, not smaller
VIN   vin_s 0 dc {vdd}
RVIN  vin_s vin 10m
VEN   en_s 0 dc 0 pulse(0 {vlogic} 0.2u 5n 5n 1 2)
REN   en_s en 1k
RCEN  en_s cmp_en 1k
VCLK  clk_s 0 dc {vlogic} pulse({vlogic} 0 0.25u 5n 5n 245n 500n)
RCLK  clk_s clk_r 1k
VREF  vref_s 0 dc 0.6
RREF  vref_s vref 1k
VINP  inp_s 0 dc 0.596 pwl(0 0.596 2u 0.596 18u 0.604 34u 0.596)
RINP  inp_s fb 30k

* --- bias on VIN, its other outputs loaded as the real blocks load them
XBIAS vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por bias
XLEA  ib_ea  ib_ea  vin vin sg13_hv_pmos w=10u l=2u ng=2 m=1
XLPOR ib_por ib_por vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XLDAC ib_dac ib_dac 0   0   sg13_lv_nmos w=2u l=4u ng=1 m=1

* --- the FSM's clock driver and input
XCKD  cmp_clk clk_r vdd 0 sg13g2_inv_1
XFF   ff_q ff_qn 0 cmp vdd vdd 0 sg13g2_dfrbp_1

* --- dut
XDUT vdd 0 fb vref cmp_clk cmp_en ib_cmp cmp comparator

.save v(inp_s) v(cmp) v(vref_s)

* --- measure
.control
tran 10n 34u 0 1n
let tup = -1
let tdn = -1
meas tran tup when v(cmp)=0.6 rise=1 from=1u
meas tran tdn when v(cmp)=0.6 fall=1 from=18u
if tup < 2u
  echo "comp: OUT never rose on the up ramp (or rose before it)"
  quit 1
end
if tdn < 18u
  echo "comp: OUT never fell on the down ramp"
  quit 1
end
meas tran dup find v(inp_s) at=tup
meas tran ddn find v(inp_s) at=tdn
let offset_mv = 1000 * ((dup + ddn) / 2 - 0.6)
echo "offset_mv = $&offset_mv"
.endc
.end
