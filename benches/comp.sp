* comp: comparator offset

* --- solver: kit-cell edges need tight charge control and short steps. chgtol 1e-15 gave the
* offsets of 1e-17 in all 90 decks (tt, ss, ff) and in cal's 60 samples, in 19% less CPU;
* 1e-14 moved two of them by a bisection step (failure notes)
.options chgtol=1e-15

* --- force: supply, bias, enable, clock, reference and input, each through a source impedance
VVOUT vout_s 0 dc 1.2
RVOUT vout_s vdd 2
VIN   vin_s 0 dc {vdd}
RVIN  vin_s vin 10m
VEN   en_s 0 dc {vlogic}
REN   en_s en 1k
RCEN  en_s cmp_en 1k
* one evaluation from the operating point (the comparator settled in reset): CMP_CLK rises at
* 20 ns; the decision is read 125 ns later (0.25 us and 230 ns later gave the same offsets at
* tt and in an ss mismatch sample, at 30% more CPU)
VCLK  clk_s 0 dc {vlogic} pulse({vlogic} 0 20n 5n 5n 245n 500n)
RCLK  clk_s clk_r 1k
VREF  vref_s 0 dc 0.6
RREF  vref_s vref 1k
* input through the divider's Thevenin resistance
VINP  inp_s 0 dc 0.6
RINP  inp_s fb 30k

* --- bias and comparator with their estimated wire loads (wrappers <block>_wl, make xsch)
.include work/xsch/wireloads.spice
* --- bias on VIN, its other outputs loaded as in the regulator
XBIAS vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por en_off bias_wl
* EN_OFF's next stage: the por's hv reset NMOS gate
XLOFF 0 en_off 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLEA  ib_ea  ib_ea  vin vin sg13_hv_pmos w=10u l=2u ng=2 m=1
XLPOR ib_por ib_por vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XLDAC ib_dac ib_dac 0   0   sg13_lv_nmos w=2u l=4u ng=1 m=1

* --- the FSM's clock driver and input
XCKD  cmp_clk clk_r vdd 0 sg13g2_inv_1
XFF   ff_q ff_qn 0 cmp vdd vdd 0 sg13g2_dfrbp_1

* --- dut
XDUT vdd 0 fb vref cmp_clk cmp_en ib_cmp cmp comparator_wl

.save v(cmp) v(xdut.xi.pn) v(xdut.xi.pp)

* --- measure
.control
* preamplifier balance: DC sweep of the input, clock low
dc vinp 0.59 0.61 0.1m
let pdiff = v(xdut.xi.pn) - v(xdut.xi.pp)
let vbal = -1
meas dc vbal when pdiff=0
if vbal < 0
  echo "comp: the preamplifier does not balance within 10 mV"
  quit 1
end
set vbal = "$&vbal"
* clocked decisions from the balance point: bracket, then bisect
set half = 1e-3
set found = 0
set tries = 0
while $found = 0
  let t = $tries + 1
  set tries = "$&t"
  if $tries > 4
    echo "comp: no decision change within 8 mV of the balance point"
    quit 1
  end
  let t = $vbal - $half
  set lo = "$&t"
  let t = $vbal + $half
  set hi = "$&t"
  alter @vinp[dc] = $lo
  tran 1n 0.16u 0 1n
  let dlo = -1
  meas tran dlo find v(cmp) at=0.15u
  set dlo = "$&dlo"
  alter @vinp[dc] = $hi
  tran 1n 0.16u 0 1n
  let dhi = -1
  meas tran dhi find v(cmp) at=0.15u
  set dhi = "$&dhi"
  if $dlo < 0 or $dhi < 0
    echo "comp: a decision was not read"
    quit 1
  end
  if $dlo < 0.6 and $dhi > 0.6
    set found = 1
  else
    let t = 2 * $half
    set half = "$&t"
  end
end
let t = $hi - $lo
set width = "$&t"
while $width > 0.1e-3
  let t = ($lo + $hi)/2
  set mid = "$&t"
  alter @vinp[dc] = $mid
  tran 1n 0.16u 0 1n
  let dmid = -1
  meas tran dmid find v(cmp) at=0.15u
  set dmid = "$&dmid"
  if $dmid < 0
    echo "comp: a decision was not read"
    quit 1
  end
  if $dmid > 0.6
    set hi = $mid
  else
    set lo = $mid
  end
  let t = $hi - $lo
  set width = "$&t"
end
let offset_mv = 1000*(($lo + $hi)/2 - 0.6)
let balance_mv = 1000*($vbal - 0.6)
echo "offset_mv = $&offset_mv"
echo "balance_mv = $&balance_mv"
rusage totalcputime
shell python3 $ROOT/tools/cpu_seconds.py
.endc
.end
