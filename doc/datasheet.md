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
   the search runs: DONE rises 24 clock periods after the reset is released, 15.5 us after
   EN at the typical corner.
3. Draw the full load only after DONE if the first 12 mV matter: during the search VOUT
   moves by up to about ±23 mV (each trial code shifts it; figure "Start-up").
4. CLK may stop once DONE is high; the code is held in the FSM's registers while VOUT is up.
   EN low for more than 1 us, or VOUT below about 0.5 V, resets the FSM; the next rise of
   the reset runs a new search.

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
| EN | in | chip logic, 1.08 to 1.32 V | high runs the regulator; low is off (pulled down inside) |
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
| VOUT - 1.2 V after calibration, whole circuit | 0.5 mA; own search from EN | -0.396 | -0.273 | -0.273 | mV | ±12 | extracted (`whole`) |
| VOUT - 1.2 V after calibration, whole circuit, mismatch | 0.5 mA, tt, 2 samples | -1.464 | | +0.958 | mV | ±12 | extracted (`whole`, kitreg_modes) |
| VOUT - 1.2 V after calibration, 20 mismatch samples a corner | 0.5 mA; search replayed on DC points | -2.87 | | +0.72 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V at the mid code, before calibration (for comparison) | 0.5 mA, 20 samples a corner | -4.80 | | +5.03 | mV | none | extracted (`cal`) |
| VOUT - 1.2 V at 0.1 mA, code found at 0.5 mA | 20 samples a corner | -2.83 | | +1.20 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V at 1 mA, code found at 0.5 mA | 20 samples a corner | -3.14 | | +0.70 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V at the far end of -20 to 85 C, code held | 20 samples a corner | -3.39 | | +0.77 | mV | ±12 | extracted (`cal`) |
| VOUT - 1.2 V after calibration, 2000 draws a corner | 0.5 mA | -4.27 | mean -0.28, sigma 1.16 | +4.13 | mV | 99% in ±12 | model (`model`) |
| Share of the 2000 draws in band | | 100 | 100 | 100 | % | at least 99 | model (`model`) |
| Calibration time, EN to DONE with VOUT in band | 2 MHz clock | 13.5 | 15.5 | 18.0 | us | at most 40 | extracted (`whole`) |
| Quiescent current from VIN after calibration | 0.5 mA load, clock stopped | 65.4 (ss) | 84.5 | 109.2 (ff, not judged) | uA | at most 100 at tt | extracted (`whole`) |
| VOUT peak, EN through calibration and load steps | | 1.204 | 1.205 | 1.207 | V | own row: at most 1.32 | extracted (`whole`) |
| VOUT before EN | EN low, VIN up | 0.06 | 0.06 | 0.70 | mV | own row: ±50 | extracted (`whole`) |
| VOUT excursion in the 1 us after DONE | comparator turning off | -7.90 | -5.80 | -4.54 | mV | own row: ±12 | extracted (`whole`) |
| Trim range, mid code to the nearer end, input-referred | | 19.86 | 19.86 | 20.74 | mV | at least 15 | extracted (`trim`) |
| Largest trim step, input-referred | | 0.323 | 0.323 | 0.341 | mV | at most 0.5 | extracted (`trim`) |
| Comparator offset sigma | 30 samples a corner | 0.473 | 0.481 | 0.501 | mV | at most 1 | schematic (`comp`) |
| PSRR at DC | 1 mA | 68.2 | 98.8 | 98.8 | dB | at least 45 | extracted (`psrr`) |
| PSRR at 100 kHz | 1 mA | 50.0 | 52.0 | 52.4 | dB | at least 20 (stretch 26) | extracted (`psrr`) |
| PSRR at 100 kHz, transient 50 mV sine on VIN | 1 mA | 50.0 | 52.0 | 52.4 | dB | none | extracted (`model`) |
| Model PSRR at 100 kHz against the transient | 1 mA | 0.008 | 0.008 | 0.026 | dB | at most 3 | model (`model`) |
| Load-step undershoot, 0.1 to 1 mA, 1 us edge | 100 pF | 3.50 | 3.55 | 4.22 | mV | at most 300 | extracted (`load_step`) |
| Loop phase margin | 0.1 and 1 mA, 100 pF | 83.6 | 87.8 / 92.9 | 94.1 | deg | at least 45 | extracted (`loop`) |
| Loop gain margin | 0.1 and 1 mA | 14.1 | 22.1 / 14.4 | 22.7 | dB | own row: at least 10 | extracted (`loop`) |
| Loop unity-gain frequency | 0.1 and 1 mA | 1.77 | 2.27 / 2.19 | 2.69 | MHz | none | extracted (`loop`) |
| Core open-loop gain, amplifier input to VOUT | 1 mA | 115.8 | 124.1 | 125.3 | dB | own row: at least 80 | extracted (`core_gain`, core) |
| Output noise, 10 Hz to 1 MHz, an estimate from .noise | 1 mA | 83.3 | 83.3 | 85.9 | uVrms | at most 150 (stretch) | extracted (`noise`; the model's integral agrees within 0.1 uV) |
| Bias start-up, 10 us VIN ramp | current after / operating point | 1.00 | 1.00 | 1.00 | | 0.95 to 1.05 | schematic (`bias_start`) |
| Power-on reset: VOUT rising threshold | | 0.980 | 1.012 | 1.040 | V | own row: 0.95 to 1.05 | schematic (`por`) |
| Power-on reset: VOUT falling threshold | | 0.476 | 0.551 | 0.568 | V | own row: 0.45 to 0.65 | schematic (`por`) |
| Power-on reset: VIN threshold | | 2.448 | 2.496 | 2.512 | V | own row: 2.35 to 2.6 | schematic (`por`) |
| Power-on reset: EN low time that resets | a 0.5 us pulse does not | 1.76 | 3.16 | 4.11 | us | own row: at least 1 | schematic (`por`) |

"Extracted" rows simulate the core (error amplifier, trim DAC, pass device, Cc) as the
capacitance extracted from its drawn layout and every other block (bias, power-on reset,
divider, comparator, and the FSM as kit-cell transistors) as its schematic; the comparator's
own bench has no core in it. The model's figures take their parameters from block runs on
the extracted core at the same corner (next section). The whole-circuit figure at mismatch
(`vout_mismatch`) and the VIN ramp are at tt only; their other corners are in the
crossings document (six crossings of VIN, temperature and process, on an earlier commit).

## Calibration: sequence and timing

1. **EN rises.** The bias starts (a beta multiplier with a start-up leg, from VIN) and
   enables the amplifier; VOUT rises to 1.2 V in about 1.5 us with the trim at its reset
   code 64 (figure "Start-up").
2. **Reset release.** The power-on reset (on VOUT, VIN and EN) releases the FSM once VOUT is
   above its rising threshold (0.98 to 1.04 V) with VIN above 2.45 to 2.51 V and EN high. The
   FSM's synchroniser takes the release on the second rising CLK edge.
3. **Wait.** Eight CLK periods (4 us) with the comparator biased (CMP_EN high) and the code
   at 64, so the comparator's bias and the loop settle.
4. **Search.** Seven bits, MSB first, two CLK periods a bit: the trial bit is set on a
   rising edge, the comparator evaluates on FB and VREF during the low half of the second
   period (750 ns after the code changed), and the next rising edge keeps the bit (FB below
   VREF) or clears it (FB above VREF). A higher code raises FB.
5. **DONE.** On the 24th rising CLK edge after the reset is released (2 + 8 + 7 x 2), DONE
   rises, CMP_EN falls (the comparator's bias is off), the comparator's clock and the FSM's
   own clock are gated off; the code is held. From EN, DONE came at 15.5 us (tt), 13.5 us
   (ff) and 18.0 us (ss) in CI, with VOUT in band from then on.

While the search runs, VOUT follows each trial code: up to about -23 mV at the code-32
trial at tt (figure "Start-up"). After DONE, VOUT moved by at most -7.9 mV (ff) in the 1 us
the comparator takes to turn off, and the code and DONE held through the 0.1 to 1 mA load
steps with the clock stopped (own row `code_kept`, every corner).

The FSM's timing is fixed by its RTL (WAIT_CLKS = 8, BIT_CLKS = 2); the self-checking bench
checks DONE's clock count exactly (24 edges).

## Typical curves

Each plot was made by `make -C work plots` (`signoff sim` of the benches at tt, then
`tools/plots.py`), on commit PLOTCOMMIT; its footer names the run folder it was drawn from.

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

MODEL

## The logic

LOGIC

## What is not characterised

OPEN

## Runs cited

RUNS
