# kitreg: 1.2 V capacitor-less LDO with start-up offset calibration (IHP SG13G2)

kitreg turns the 2.7 to 3.6 V I/O rail of a small mixed-signal chip into a 1.2 V supply for
its analog tile: 0.1 to 1 mA into 100 pF of on-chip cap_cmim, no off-chip capacitor, VOUT
within 1.2 V ±12 mV from -20 to 85 C. Its error amplifier's offset, the largest error of a
plain LDO of this size, is removed at start-up: a small FSM of the kit's standard cells runs
a 7-bit successive-approximation search on a current trim in the amplifier's folded nodes,
decided by a comparator on FB and VREF, holds the code it found, raises DONE and stops its
own clock.

Every figure below says what made it: **extracted** (transistors, the core as the
capacitance extracted from its drawn layout, every other block as its schematic),
**schematic** (transistors, schematics only), **model** (the error budget of
`model/kitreg_model.py` with parameters simulated at the same corner) or **RTL / flow** (the
FSM's Icarus benches and its OpenROAD run). The run is named beside each figure: "CI" is
the clean-clone run of `.ci/run` named in the last section, whose `signoff run` tables the
figures are copied from; the plots come from `make plots`.

## Using it

1. Connect VIN to the I/O rail, VSS to ground, VOUT to the loads of the analog tile (the
   100 pF of cmim that the characterisation assumes is part of the load, placed beside the
   macro), VREF to a 0.6 V reference (high impedance: it only sees gates), CLK to a 2 MHz
   clock of chip-logic level, EN to chip logic.
2. With VIN up, raise EN. The bias starts, VOUT rises to 1.2 V within about 1.5 us, the
   power-on reset releases the FSM once VOUT is above 1.0 V and VIN above about 2.5 V, and
   the search runs: DONE rises 24 clock periods after the reset is released, 14.5 us after
   EN at the typical corner.
3. Treat VOUT as in band from DONE on: during the search it follows each trial code, down
   to about -22 mV at the code-32 and code-48 trials at tt (figure "Start-up", `make plots`).
4. CLK may stop once DONE is high; the code is held in the FSM's registers while VOUT is up.
   Keep CLK running, or start it again, whenever EN may rise: without a clock the
   regulator stays at the mid code with DONE low.
5. EN has one meaning. EN low for longer than the bias's EN filter (1.5 us at ff to 4.0 us
   at ss; design for at least 4.5 us) turns the regulator off and resets the FSM at the same
   moment: DONE falls, VOUT decays with the load, and the next rise of EN starts the
   regulator from a soft start (the amplifier's hold on the pass gate lets go over about
   0.5 us, so a restart from a partly charged VOUT stays below 1.21 V) and runs a fresh
   search. EN low for less than 1.5 us changes nothing: the regulator stays on, the reset
   stays released, and a search in progress or the code held goes on. VOUT below about
   0.5 V also resets the FSM.
6. Supply dips. A droop of VIN inside the operating range changes nothing: from 3.3 to
   2.7 V over 1 us, 2 us there and back over 1 us (tt, 0.5 mA, after DONE, the clock
   running), the reset stayed released, DONE and the code stayed, VOUT moved by up to
   -8.2 mV during the droop and was within 0.7 mV of 1.2 V from 1 us after VIN's return. A
   brown-out below the range resets the FSM through the power-on reset's VIN check (2.45 to
   2.51 V): the same dip to 2.2 V took RST_N to 0 V and DONE low; after VIN's return a fresh
   search ran from the mid code and DONE rose again 12.5 us later with the code found before
   (63) and VOUT -0.36 mV; VOUT peaked at 1.220 V as VIN came back. Keep CLK running while
   VIN may dip below 2.5 V, or the regulator stays at the mid code with DONE low. Shown at tt
   only (`whole_modes`).

The calibration runs at whatever load is drawn; its figure (`vout_cal`) is at 0.5 mA, and
the code found there holds at 0.1 and 1 mA and across -20 to 85 C (rows `vout_light`,
`vout_heavy`, `vout_drift`).

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VIN | supply in | 2.7 to 3.6 V | I/O rail: bias, error amplifier and pass device |
| VSS | ground | 0 V | |
| VOUT | supply out | 1.2 V | regulated output, 0.1 to 1 mA; also supplies the comparator, power-on reset and FSM |
| VREF | in | 0.6 V | reference, gates only (amplifier, comparator, bias V-to-I, power-on reset) |
| EN | in | chip logic, 1.08 to 1.32 V | high runs the regulator and (re)starts a calibration; low for longer than the internal filter (1.5 to 4.0 us) is off and resets the calibration, a shorter low changes nothing; open is off (pulled down inside) |
| CLK | in | chip logic, 1.08 to 1.32 V | 2 MHz calibration clock; may stop once DONE is high |
| DONE | out | VOUT level | high once the search is over and the code is held |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 2.7 | 3.3 | 3.6 | V |
| Junction temperature | -20 | 27 | 85 | C |
| Load current | 0.1 | 0.5 | 1 | mA |
| Load capacitance (cap_cmim on VOUT) | | 100 | | pF |
| VREF | | 0.6 | | V |
| CLK frequency (during calibration) | | 2 | | MHz |
| EN, CLK high level | 1.08 | 1.2 | 1.32 | V |

The corners simulated: tt (3.3 V, 27 C), ss (slow MOS, 2.7 V, -20 C, passives wcs), ff
(fast MOS, 3.6 V, 85 C, passives bcs); mismatch as fixed-seed samples of the kit's mismatch
sections.

## Electrical characteristics

Min and max are over the corners tt, ss and ff (and, where a row has them, the fixed-seed
mismatch samples at each); typ is tt, nominal devices. Limits are the specification's. All
from CI (the run named under "Runs cited") unless the row says otherwise.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| VOUT - 1.2 V after calibration, whole circuit | 0.5 mA; own search from EN | -0.389 | -0.279 | -0.279 | mV | ±12 | extracted (`whole`) |
| VOUT - 1.2 V after calibration, whole circuit, mismatch | 0.5 mA, tt, 2 samples | +0.781 | | +1.257 | mV | ±12 | extracted (`whole`, tt mismatch samples) |
| VOUT - 1.2 V after calibration, 20 mismatch samples a corner | 0.5 mA; search replayed on a DC sweep of the codes | -2.27 | | +2.28 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V at the mid code, before calibration (for comparison) | 0.5 mA, 20 samples a corner | -4.74 | | +4.95 | mV | none | extracted (`cal`) |
| VOUT - 1.2 V at 0.1 mA, code found at 0.5 mA | 20 samples a corner | -2.24 | | +2.30 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V at 1 mA, code found at 0.5 mA | 20 samples a corner | -2.38 | | +2.26 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V at the far end of -20 to 85 C, code held | 20 samples a corner | -2.94 | | +2.36 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V after calibration, 2000 draws a corner | 0.5 mA | -4.20 | mean -0.29, sigma 1.08 | | mV | 99% in ±12 | model (`model`) |
| Share of the 2000 draws in band | | 100 | 100 | 100 | % | at least 99 | model (`model`) |
| Calibration time, EN to DONE with VOUT in band | 2 MHz clock | 14.0 | 14.5 | 16.0 | us | at most 40 | extracted (`whole`) |
| Quiescent current from VIN after calibration | 0.5 mA load, clock stopped | 65.1 (ss) | 84.0 | 108.3 (ff, not judged) | uA | at most 100 at tt | extracted (`whole`) |
| VOUT peak, EN through calibration and load steps | | 1.204 | 1.205 | 1.207 | V | own row: at most 1.32 | extracted (`whole`) |
| VOUT peak through EN lows and restarts | EN low 0.5 to 4 us, after DONE and in mid-search, 0.5 mA | | 1.205 | | V | own row: at most 1.32 | extracted (`whole_modes`, tt) |
| VOUT - 1.2 V and code after EN lows | the same; code against the search after the VIN ramp | | -0.296 mV, code 63 (0 LSB) | | | own rows: ±12 mV, 1 LSB | extracted (`whole_modes`, tt) |
| VOUT through a VIN droop to 2.7 V | 1 us down, 2 us there, 1 us up; 0.5 mA, after DONE | | -8.17 during, -0.64 from 1 us after VIN's return | | mV | own row: ±12 from 1 us after | extracted (`whole_modes`, tt) |
| After a VIN brown-out to 2.2 V | the same shape; the FSM reset, then a fresh search | | DONE 12.5 us after VIN's return, code 63 (0 LSB), -0.363 mV | | | own rows: reset, DONE, ±12 mV, 1 LSB | extracted (`whole_modes`, tt) |
| VOUT peak through the VIN dips | | | 1.220 | | V | own row: at most 1.32 | extracted (`whole_modes`, tt) |
| VOUT before EN | EN low, VIN up | 0.02 | 0.02 | 0.57 | mV | own row: ±50 | extracted (`whole`) |
| VOUT excursion in the 1 us after DONE | comparator turning off | -8.50 | -6.06 | -4.75 | mV | own row: ±12 | extracted (`whole`) |
| Trim range, mid code to the nearer end, input-referred | | 19.86 | 19.86 | 20.74 | mV | at least 15 | extracted (`trim`) |
| Largest trim step, input-referred | | 0.323 | 0.323 | 0.341 | mV | at most 0.5 | extracted (`trim`) |
| Comparator offset sigma | 30 samples a corner | 0.392 | 0.392 | 0.416 | mV | at most 1 | schematic with wire loads (`comp`) |
| PSRR at DC | 1 mA | 68.2 | 98.8 | 98.8 | dB | at least 45 | extracted (`psrr`) |
| PSRR at 100 kHz | 1 mA | 49.8 | 51.9 | 52.4 | dB | at least 20 (stretch 26) | extracted (`psrr`) |
| PSRR at 100 kHz, transient 50 mV sine on VIN | 1 mA | 49.8 | 51.9 | 52.4 | dB | none | extracted (`model`) |
| Model PSRR at 100 kHz against the transient | 1 mA | 0.018 | 0.018 | 0.039 | dB | at most 3 | model (`model`) |
| Load-step undershoot, 0.1 to 1 mA, 1 us edge | 100 pF | 3.52 | 3.57 | 4.24 | mV | at most 300 | extracted (`load_step`) |
| Loop phase margin | 0.1 and 1 mA, 100 pF | 83.0 | 87.3 / 92.4 | 93.6 | deg | at least 45 | extracted (`loop`) |
| Loop gain margin | 0.1 and 1 mA | 14.3 | 22.3 / 14.7 | 22.8 | dB | own row: at least 10 | extracted (`loop`) |
| Loop unity-gain frequency | 0.1 and 1 mA | 1.77 | 2.26 / 2.19 | 2.68 | MHz | none | extracted (`loop`) |
| Core open-loop gain, amplifier input to VOUT | 1 mA | 115.8 | 124.1 | 125.3 | dB | own row: at least 80 | extracted (`core_gain`, core) |
| Output noise, 10 Hz to 1 MHz, an estimate from .noise | 1 mA | 83.4 | 83.4 | 85.9 | uVrms | at most 150 (stretch) | extracted (`noise`; the model's integral agrees within 0.1 uV) |
| Bias start-up, 10 us VIN ramp | current after / operating point | 1.00 | 1.00 | 1.00 | | 0.95 to 1.05 | schematic (`bias_start`) |
| Power-on reset: VOUT rising threshold | | 0.979 | 1.014 | 1.045 | V | own row: 0.95 to 1.05 | schematic (`por`) |
| Power-on reset: VOUT falling threshold | | 0.476 | 0.549 | 0.549 | V | own row: 0.45 to 0.65 | schematic (`por`) |
| Power-on reset: VIN threshold | | 2.448 | 2.497 | 2.514 | V | own row: 2.35 to 2.6 | schematic (`por`) |
| EN filter: EN low time that turns the regulator off and resets | a 0.5 us pulse does not | 1.51 | 2.52 | 3.98 | us | own row: at least 1 | schematic (`por`, the bias's filter into the por) |

"Extracted" rows simulate the core (error amplifier, trim DAC, pass device, Cc) as the
capacitance extracted from its drawn layout and every other block (bias, power-on reset,
divider, comparator, and the FSM as kit-cell transistors) as its schematic; the comparator's
own bench has no core in it. Every bench, the whole-circuit runs (`whole`, `whole_modes`)
included, places bias, power-on reset, divider and comparator with their estimated wire loads
(2 fF a net and 0.5 fF a device terminal). The model's figures take their parameters from block runs on
the extracted core at the same corner (next section). The whole-circuit figure at mismatch
(`vout_mismatch`) and the VIN ramp are at tt only; their other corners are in the
crossings document (six crossings of VIN, temperature and process, on an earlier commit).

## Calibration: sequence and timing

1. **EN rises.** The bias starts (a beta multiplier with a start-up leg, from VIN) and
   enables the amplifier; VOUT rises to 1.2 V in about 1.5 us with the trim at its reset
   code 64 (figure "Start-up").
2. **Reset release.** The power-on reset (on VOUT, VIN and the bias's EN_OFF) releases the
   FSM once VOUT is above its rising threshold (0.98 to 1.04 V) with VIN above 2.44 to 2.51 V
   and the bias on (EN_OFF low). The
   FSM's synchroniser takes the release on the second rising CLK edge.
3. **Wait.** Eight CLK periods (4 us) with the comparator biased (CMP_EN high) and the code
   at 64, so the comparator's bias and the loop settle.
4. **Search.** Seven bits, MSB first, two CLK periods a bit: the trial bit is set on a
   rising edge, the comparator evaluates on FB and VREF during the low half of the second
   period (750 ns after the code changed), and the next rising edge keeps the bit (FB below
   VREF) or clears it (FB above VREF). A higher code raises FB.
5. **DONE.** On the 24th rising CLK edge after the reset is released (2 + 8 + 7 x 2), DONE
   rises, CMP_EN falls (the comparator's bias is off), the comparator's clock and the FSM's
   own clock are gated off; the code is held. From EN, DONE came at 14.5 us (tt), 14.0 us
   (ff) and 16.0 us (ss) in CI, with VOUT in band from then on.

While the search runs, VOUT follows each trial code: down to about -22 mV at the code-32 and
code-48 trials at tt (figure "Start-up"). After DONE, VOUT moved by at most -7.9 mV (ff) in the 1 us
the comparator takes to turn off, and the code and DONE held through the 0.1 to 1 mA load
steps with the clock stopped (own row `code_kept`, every corner).

The FSM's timing is fixed by its RTL (WAIT_CLKS = 8, BIT_CLKS = 2); the self-checking bench
checks DONE's clock count exactly (24 edges).

## Typical curves

Each plot was made by `make -C work plots` (`signoff sim` of the benches at tt, then
`tools/plots.py`), on commit c22259f (the new EN path and the 24.5 us whole-circuit deck);
its footer names the run folder it was drawn from.

![Loop gain](loop_gain.png)

Loop gain and phase at 0.1 and 1 mA (extracted, tt; bench `loop`).

![PSRR](psrr.png)

Supply rejection at 1 mA (extracted, tt; bench `psrr`), the model's rational fit over it
(model, tt; bench `model`) and the transient's 100 kHz point (extracted, tt; bench `model`).

![Load step](load_step.png)

VOUT for a 0.1 to 1 mA step and back, 1 us edges (extracted, tt; bench `load_step`).

![Start-up](startup.png)

Start-up and calibration from EN: VOUT, the trim code and DONE (extracted core, every other
block and the FSM as transistors, tt; bench `whole`).

![Calibrated error](model_hist.png)

The model's 2000 draws of VOUT - 1.2 V after the search at tt (model; bench `model`).

## The model

`model/kitreg_model.py` writes VOUT after calibration as

    FB(code) - VREF = e_amp + T(code),   T(code) = W(code) - W(64),
    W(code) = sum over set bits b of w_b (1 + eps_b)
    CMP = (FB - VREF > e_cmp),   VOUT = FB(code found) / beta

with the FSM's search replayed on it (from 64, MSB first, a trial bit cleared when CMP is
1) and the comparator seeing FB 750 ns after each code change, settled but for a fraction
r_settle of the change. Inside the trim range the search ends where FB(code) < VREF + e_cmp
< FB(code + 1), so VOUT - 1.2 V = (VREF / beta - 1.2 V) + (e_cmp - residue) / beta: the
divider's ratio error, about twice the comparator's offset and up to one trim step (0.65 mV
at VOUT) of residue; the amplifier's offset is removed as far as the trim's ±20 mV reach.

The bench `model` (`benches/model_run.py`) takes every parameter from runs at the corner it
is given, on the extracted core, and writes no cache:

| Parameter | How it is found | tt | ss | ff |
|---|---|---|---|---|
| per-bit weights w_b, step (LSB, input-referred) | DC sweep of the code 0..127, w_b = FB(2^b) - FB(0) | 0.323 mV | 0.341 mV | 0.325 mV |
| trim reach below / above code 64 | same sweep | 20.17 / 19.86 mV | 21.05 / 20.74 mV | 20.48 / 20.01 mV |
| largest departure of FB(code) from the sum of the bits' weights | same sweep | -0.26 mV | -0.40 mV | -0.39 mV |
| e_amp, nominal (FB - VREF at code 64) | same sweep | 0.17 mV | 0.17 mV | 0.44 mV |
| sigma of e_amp | 14 runs of bias, core and divider on the mismatch sections (seeds 201 to 214) | 0.63 mV | 0.63 mV | 0.67 mV |
| beta and its relative sigma | nominal sweep; 100 dividers on the mismatch sections (seed 103) | 0.5, 432 ppm | 0.5, 432 ppm | 0.5, 431 ppm |
| e_cmp nominal and sigma | the preamplifier's balance: 1 comparator nominal, 30 on the mismatch sections (seed 102) | 0, 0.453 mV | 0, 0.457 mV | 0, 0.451 mV |
| eps_b: a DAC unit's relative current sigma | the kit's matching constants (its ngspice mismatch parameters for lv NMOS) times gm / Id of one unit simulated at the nominal operating point's bias; bit b has 2^b units, all share one 96-unit reference | 0.98% | 1.04% | 0.93% |
| r_settle | 64 -> 32 code step in a 1.2 us transient at 0.5 mA, 100 pF | 2.5e-4 | 5.3e-4 | 2.9e-4 |

Each of the 2000 draws (seed 2026) takes e_amp, beta and e_cmp from normal distributions
with those means and sigmas and the weights' errors from a normal with the covariance that
the unit count gives. In CI every draw landed in the band at every corner (row `yield`,
100%): worst draw -3.69 (tt), -4.20 (ss), -3.97 mV (ff); mean -0.29 to -0.30 mV, sigma 1.07
to 1.09 mV. With the nominal drift to the far end of -20 to 85 C added (code held; at most -0.52 mV,
ff), still 100%. The transistor runs agree: 20 mismatch samples a corner calibrated to
-2.27 to +2.28 mV (`cal`), and the whole circuit's own search to +1.26 and +1.39 mV at tt.

What the model leaves out, stated so: the comparator's offset is its preamplifier's DC
balance; the latch adds 0.1 to 0.3 mV a sample in the comparator's own clocked bench (its
sigma there, 0.39 to 0.42 mV, is close). The amplifier's spread from its 14 runs (0.63 to
0.67 mV) is about half of what the calibration bench's 60 samples show before calibration
(VOUT at code 64 spreads by 2.3 mV, 1.1 mV at the amplifier's input once the divider's
0.5 mV is taken out), and the 14 runs of an earlier commit gave 1.51 mV; the search removes
the amplifier's offset within the trim's ±20 mV, so the yield does not move with it, but the
figure is known only that well. The sigmas come from 14, 30 and 100 samples, so
each is known to about 20%, 13% and 7%. The trim steps' errors come from the kit's
constants, not from mismatch runs of the DAC.

The PSRR transfer: a rational function of at most four poles fitted to the AC run of VOUT /
VIN at 1 mA from 1 Hz to 10 MHz (`model/measure.py`; order 4, 0.13 to 0.15 dB rms over the
band). Above 10 MHz the supply gain has the pass device's and the load's resonances (figure
"PSRR"), which the fit does not follow. Against an independent transistor measurement, a
30 us transient with a 50 mV, 100 kHz sine on VIN whose VOUT is fitted with a sine over the
last two periods, the fit is within 0.017 (tt), 0.037 (ss) and 0.025 dB (ff) at 100 kHz
(row `model_psrr`, at most 3 dB). The `.noise` spectrum integrated from 10 Hz to 1 MHz gives
83.3 (tt), 85.9 (ss) and 85.1 uVrms (ff), an estimate: ngspice has no periodic noise
analysis, and the comparator and FSM are off after calibration.

Fault 3 of the sign-off (a seventh rppd unit in the divider's upper leg, VOUT near 1.300 V)
took `yield` to 0% at every corner in CI: the search cannot remove a ratio error.

## The logic

The FSM (`rtl/sar_fsm.sv`, SystemVerilog) is about 100 kit cells. In the whole-circuit runs
it is the Yosys netlist typed out as kit-cell transistors.

- Self-checking bench (`fsm`, Icarus): 174 full searches against a behavioural loop with a
  0.32 mV step and a comparator offset, across and beyond the trim range (codes 0 to 127
  and both ends), with resets in mid-search and the clock stopped after DONE; 24,907
  checks, 0 failures (CI). It checks the exact code of the same search replayed in the
  bench, FB(code) < VREF + offset < FB(code + 1) inside the range, DONE on the 24th edge,
  CMP_EN low and the code held after DONE. Fault 4 (the LSB decision skipped) gave 174
  failures in CI.
- Reset test (`fsm_reset`, Icarus): from unknown registers, with the clock running, held
  low and held high, every output bit is 0 or 1 while reset is held and through a search
  after it: 0 unknown outputs (CI). An earlier RTL failed it (CMP_CLK unknown with CLK held
  low in reset) and was mended (failure notes).
- Flow (`fsm_flow`): the kit's stock OpenROAD flow, one script (`flow/fsm/run.sh`), a
  140 x 140 um die with a 100 um core for the platform's power ring, 2 MHz clock: 0
  detailed-route violations; with a 5% derate and one Liberty corner at a time, setup slack
  49.63 ns (slow) and 49.75 ns (fast), hold slack 0.41 ns (slow) and 0.138 ns (fast) (CI).
  The setup figure is what remains of the comparator's 200 ns budget (CMP is constrained to
  settle 50 ns before the sampling edge); the logic itself takes under 1 ns.

## Layout

Every analog block is drawn: the core (error amplifier, trim DAC, pass device and Cc) and,
each in a Magic script of its own from the kit's device generators, the bias, the power-on
reset, the divider and the comparator. Each block passes the kit's DRC deck and LVS against
its schematic, and is checked alone on the capacitance extracted from its layout (CI). The
regulator's rows above still simulate bias, power-on reset, divider and comparator as their
schematics with estimated wire loads: their extractions are not yet put back (What is not
characterised).

| block | area (um2) | drawn as | own row on its extraction, tt / ss / ff |
|---|---|---|---|
| core | 65777 | error amplifier, trim DAC, pass device and Cc (five 28.2 um cmim units) | open-loop gain at 1 mA, and every row of the regulator above |
| bias | 15742 | the beta multiplier's 1:8 pair common-centroid in one row; R and the nine R_u units in one interleaved rppd row with a dummy at each end | start-up from a 10 us VIN ramp, current after / operating point: 1.000 / 1.000 / 1.000 (0.95 to 1.05) |
| power-on reset | 7881.7 | each comparator's pair in one column on a shared tail; each rhigh divider's two legs as equal units interleaved in a row of their own about a common centroid | VOUT rising threshold, alone with sources for the bias: 1.027 / 1.033 / 1.013 V (0.95 to 1.05) |
| divider | 5318.5 | the 12 rppd units in one row, legs interleaved U L L U U L L U U L L U with a dummy at each end, FB at the centre; the 16 um cmim beside | FB's phase against VOUT at 2 MHz, FB loaded by 0.45 pF: -3.65 / -3.07 / -4.11 degrees (at most 5) |
| comparator | 4083.6 | input pair ABBA with dummies, loads, CM resistors and tail common-centroid; the StrongARM mirror-symmetric about the pair's axis | offset with nominal devices, bias current from a source: -0.066 / -0.082 / -0.066 mV (at most 0.25) |

The four blocks side by side (`doc/blocks_layout.png`, from the built GDS by `make png`; left
to right bias, power-on reset, divider, comparator), and the core (`doc/core_layout.png`):

![drawn blocks](blocks_layout.png)

## What is not characterised

- The 1 ms VIN ramp with EN high (`make ramp`) has not been run to its end; the 10 us ramp
  is in CI (tt).
- The whole circuit at the six crossing corners of the ranges has not been run on the EN
  path of this release (the bias's EN filter and soft start); on the commit before it, at
  ss MOS, 85 C, 3.6 V, mismatch sample 1 stopped in ngspice at a comparator evaluation edge
  (crossings document, failure notes). The blocks' short benches were run there and met
  every row.
- EN pulses are characterised at tt only (`whole_modes`); the EN filter's time is measured
  at tt, ss and ff (`por`).
- VIN dips are characterised at tt only (`whole_modes`).
- Bias, power-on reset, divider and comparator are drawn and checked alone, but the rows of
  the electrical characteristics simulate them as schematics with estimated wire loads: with
  the divider's and the comparator's extractions in place, ngspice stopped the whole-circuit
  runs at the power-on reset's release; the reset's extraction with the bias releases at
  1.057 V at ss (own row 1.05); the bias's extraction finger by finger found a dead operating
  point (failure notes).
- The FSM is not placed with the core, and there is no macro with its LEF yet, as the
  specification plans.
- While VOUT rises through about 0.6 V, 1.1 us after EN, DONE rose to 0.33 V for about 70 ns
  at tt (the FSM's registers held in reset as their supply comes up; below the 0.6 V
  threshold; figure "Start-up", `make plots`); logic that samples DONE asynchronously should
  ignore it until VOUT is up. Not characterised at the other corners.
- Noise is an estimate from `.noise` with the comparator and FSM off; there is no periodic
  noise analysis.

## Runs cited

- **CI**: `.ci/run` on a clean clone of commit c626e90 with the specification beside it and
  an empty HOME, on 8 cores, 2026-12-27: exit 0; SIGNOFF PASS on `signoff/kitreg.toml`,
  `signoff/core.toml` and the four drawn blocks' configurations (`bias`, `por`, `divider`,
  `comparator`); faults 1 to 4 caught; `make -C work check` 4061 s. The figures are from
  its `spec/table.md` and `spec/values.csv` files and its run logs. The regulator's benches
  and cells are those of the two-core clean-clone run of 9bfa5a9, and every figure of its
  rows came out the same.
- **make plots**: `make -C work plots` on commit c22259f (`signoff sim` of loop, psrr,
  load_step, model and whole at tt into `build/plots`, then `tools/plots.py`), before the
  block benches took the wire loads: the plots show loop 87.8 / 92.9 degrees and PSRR 51.9 dB
  at 100 kHz, where CI now gives 87.3 / 92.4 degrees and 51.9 dB; DONE at 14.5 us with code
  63 in both. Not made again in this release.
- **Scratch runs** named in the failure notes for the EN filter and soft start at tt, ss and
  ff, and for the crossing ss MOS, 85 C, 3.6 V.
