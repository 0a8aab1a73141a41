# kitreg

kitreg is a capacitor-less 1.2 V low-dropout regulator for IHP SG13G2, for the analog tile of
a small mixed-signal chip. It runs from the 2.7 to 3.6 V I/O rail, holds VOUT within 1.2 V
±12 mV at 0.1 to 1 mA from -20 to 85 C into 100 pF of on-chip cap_cmim, and removes its error
amplifier's offset at start-up: a successive-approximation search on a 7-bit current trim in
the amplifier's folded nodes, run by a small FSM of the kit's standard cells, which stops its
clock when it is done. EN has one meaning: a low that outlasts the bias's EN filter (1.5 to
4.0 us) turns the regulator off and resets the FSM together, and the next rise runs a fresh
search from a soft start; a shorter low changes nothing.

## Block diagram

```
                 VIN 2.7-3.6 V
                  │
 EN ──► bias ─────┼── EN_VIN, IB_EA, IB_DAC ──► core ─────────────────────────────┐
        EN filter │                              ea ──gate──► passfet ──► VOUT ───┼──► load
        beta-mult │                              ▲ fold nodes ◄── Cc ── VOUT      │    100 pF cmim
        V-to-I    │                            trimdac ◄── TRIM, TRIM_N           │    + 0.1..1 mA
        soft start│                                           ▲           divider (rppd 1:1)
 VREF 0.6 V ──────┼──► ea.INN, comparator, bias V-to-I, por   │                   │
                  │    ea.INP, comparator ◄────────── FB 0.6 V┼───────────────────┘
                  └── IB_CMP, IB_POR (sunk) ◄── VOUT domain (1.2 V, lv devices):
                                          comparator ──CMP──► sar_fsm ──► TRIM, TRIM_N, DONE
 CLK 2 MHz ─────────────────────────────────────────────────► sar_fsm (clocks gated after DONE)
                  bias ──EN_OFF──► por (VOUT, VIN, EN_OFF) ──RST_N──► sar_fsm
```

Sign chain: FB drives the amplifier's INP and VREF its INN (the pass device inverts); a higher
trim code raises FB; the comparator's CMP is 1 when FB is above VREF, and the FSM then clears
the trial bit.

## Results

The rows below are the `spec/table.md` files of `signoff run` on `signoff/kitreg.toml` and
`signoff/core.toml`, from `.ci/run` on a clean clone of commit c626e90 (2026-12-27, an empty
HOME, the project's specification beside it, on 8 cores): exit 0, SIGNOFF PASS on every
configuration (the four drawn blocks' included, table below), every row of the
specification met at its corners and faults 1 to 4 caught (1 by `phase_margin`, -13.7
degrees; 2 by `lub`, 3 pieces; 3 by `yield`, 0%; 4 by `fsm_bench`, 174 failures). Every
figure of the regulator's and the core's rows is the same as in the two-core clean-clone run
of 9bfa5a9 before it: the regulator's benches and cells did not change. The Netlists column
says what each row simulated: the core (error amplifier, trim DAC, pass device, Cc) as the
capacitance extracted from its drawn layout, every other block as its xschem netlist and the
FSM as kit-cell transistors. Bias, por, divider and comparator are drawn too, but each is
checked on its extraction only in its own configuration (second table); the regulator's
benches still place them as their schematics with estimated wire loads (2 fF a net and 0.5
fF a device terminal, `tools/wireloads.py`), the whole-circuit runs included (What is
open). The model's rows take their parameters from block runs at the same
corner; the FSM's rows are its RTL in Icarus and its run through the kit's stock OpenROAD
flow. signoff words the status of any row that simulates a schematic block "on the
schematic"; the column replaces that wording here. The datasheet in `doc/` gives the same
figures as a user's guide, with the typical curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| VOUT - 1.2 V after the whole circuit's own calibration, 0.5 mA load, typical corner (transistors) (`vout_tt`) | at least -12, at most 12 | -0.279 | mV | tt | -0.279 | -0.279 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V after the whole circuit's own calibration, 0.5 mA load (transistors) (`vout`) | at least -12, at most 12 | -0.389 | mV | ff | -0.389 | -0.279 | met | extracted core, other blocks schematic with wire loads |
| from EN rising to calibration done with VOUT in band (whole circuit, transistors) (`cal_time`) | at most 40 | 16.004 | us | ss | 14.003 | 16.004 | met | extracted core, other blocks schematic with wire loads |
| quiescent current from VIN after calibration, comparator and FSM stopped (transistors) (`iq`) | at most 100 | 84.015 | uA | tt | 84.015 | 84.015 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V after calibration at 0.5 mA, 20 fixed-seed mismatch samples at each corner (transistors, extracted core) (`vout_cal`) | at least -12, at most 12 | 2.2768 | mV | ss sample 8 | -2.2731 | 2.2768 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V at the mid trim code, before calibration; printed beside vout_cal, no limit (`vout_uncal`) | no limit | 2.5532 |  | tt sample 1 | -4.7419 | 4.9453 | measured (stretch) | extracted core, other blocks schematic with wire loads |
| input-referred trim from the mid code to the nearer end code (each side at least 15 mV) (`trim_range`) | at least 15 | 19.864 | mV | tt | 19.864 | 20.736 | met | extracted core, other blocks schematic with wire loads |
| largest input-referred change between adjacent trim codes (`trim_step`) | at most 0.5 | 0.3411 | mV | ss | 0.32304 | 0.3411 | met | extracted core, other blocks schematic with wire loads |
| input offset sigma of preamplifier and StrongARM comparator, 30 mismatch samples a corner (`comp_offset`) | at most 1 | 0.41608 | mV | ff, sigma of 30 samples | 0.3915 | 0.41608 | met | schematic with wire loads |
| PSRR at DC, 1 mA load (transistors, extracted core) (`psrr_dc`) | at least 45 | 68.207 | dB | ff | 68.207 | 98.803 | met | extracted core, other blocks schematic with wire loads |
| PSRR at 100 kHz, 1 mA load (transistors, extracted core) (`psrr_100k`) | at least 20 | 49.84 | dB | ss | 49.84 | 52.384 | met | extracted core, other blocks schematic with wire loads |
| PSRR at 100 kHz, 1 mA load: the stretch goal (`psrr_100k_stretch`) | at least 26 | 49.84 | dB | ss | 49.84 | 52.384 | met (stretch) | extracted core, other blocks schematic with wire loads |
| VOUT dip for a 0.1 to 1 mA load step with a 1 us edge, 100 pF cap_cmim load (transistors, extracted core) (`undershoot`) | at most 300 | 4.242 | mV | ff | 3.522 | 4.242 | met | extracted core, other blocks schematic with wire loads |
| loop phase margin at 0.1 and 1 mA, 100 pF cap_cmim load (transistors) (`phase_margin`) | at least 45 | 83.048 | deg | ff iload=0.0001 | 83.048 | 93.629 | met | extracted core, other blocks schematic with wire loads |
| bias branch current 10 us after a 10 us supply ramp, over its operating-point value (transistors) (`bias_startup`) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met | schematic with wire loads |
| output noise 10 Hz to 1 MHz at 1 mA, an estimate from .noise (ngspice has no periodic noise analysis) (`noise`) | at most 150 | 85.9 | uV | ss | 83.35 | 85.9 | met (stretch) | extracted core, other blocks schematic with wire loads |
| share of 2000 draws of amplifier offset, divider ratio, comparator offset and trim-step error in band after the SAR search (model) (`yield`) | at least 99 | 100 | % | tt | 100 | 100 | met | model, parameters from runs on the extracted core and the other blocks' schematics with wire loads |
| \|model - transistors\| PSRR at 100 kHz, 1 mA (model against a transistor-level run at the same corner) (`model_psrr`) | at most 3 | 0.039026 | dB | ss | 0.017776 | 0.039026 | met | model, parameters from runs on the extracted core and the other blocks' schematics with wire loads |
| failed checks of the FSM's self-checking bench (`fsm_bench`) | at most 0 | 0 |  | tt | 0 | 0 | met | RTL (Icarus) |
| FSM outputs unknown after reset (Icarus) (`fsm_reset`) | at most 0 | 0 |  | tt | 0 | 0 | met | RTL (Icarus) |
| detailed-route violations of the FSM in the kit's stock OpenROAD flow (`fsm_route`) | at most 0 | 0 |  | tt | 0 | 0 | met | RTL through the OpenROAD flow |
| worst setup slack of the routed FSM, slow and fast corners, 5% derate (`fsm_setup`) | at least 0 | 49.63 | ns | tt | 49.63 | 49.63 | met | RTL through the OpenROAD flow |
| worst hold slack of the routed FSM, slow and fast corners, 5% derate (`fsm_hold`) | at least 0 | 0.1378 | ns | tt | 0.1378 | 0.1378 | met | RTL through the OpenROAD flow |
| 1 when DONE rises after a 10 us VIN ramp with EN high and the clock running (R4) (`ramp_done`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V after calibration that followed a 10 us VIN ramp with EN high (R4) (`ramp_vout`) | at least -12, at most 12 | -0.353 | mV | tt | -0.353 | -0.353 | met | extracted core, other blocks schematic with wire loads |
| code found after a 10 us VIN ramp, within 1 LSB of the code 63 that whole finds with VIN steady at tt (R4) (`ramp_code`) | at least 62, at most 64 | 63 |  | tt | 63 | 63 | met | extracted core, other blocks schematic with wire loads |
| highest VOUT of the whole run, from the 10 us VIN ramp with EN high and the calibration after it to the end (the EN pulses and the VIN dips included): the lv rating (R4, R13) (`ramp_peak`) | at most 1.32 | 1.2195 | V | tt | 1.2195 | 1.2195 | met | extracted core, other blocks schematic with wire loads |
| 1 when EN low for 2 us after DONE and for 0.5 us in mid-search (both shorter than the EN filter) leave the regulator on, the reset released, DONE and the code as they were (R25) (`en_short`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| 1 when EN low for 4 us after DONE and for 3.5 us in mid-search (both longer than the EN filter) each turn the regulator off and reset the FSM together (R25) (`en_long`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| 1 when the two mid-search EN pulses begin with DONE low and a trial code other than the first (the pulses land inside a search, R25) (`en_mid_search`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| 1 when DONE is high after the short EN low and again, at least 1 us before the last window, after the search that follows the long ones (R25) (`en_done`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V after the short EN low after DONE and after the search that follows the long ones, the worse of the two (R25) (`en_vout`) | at least -12, at most 12 | -0.296 | mV | tt | -0.296 | -0.296 | met | extracted core, other blocks schematic with wire loads |
| code after the EN pulses against the fresh search's after the ramp, in LSB, the larger of the two (R25) (`en_code`) | at most 1 | 0 |  | tt | 0 | 0 | met | extracted core, other blocks schematic with wire loads |
| highest VOUT from the first EN pulse to the end, restarts from a partly charged VOUT included: the lv rating (R25, R13) (`en_peak`) | at most 1.32 | 1.2052 | V | tt | 1.2052 | 1.2052 | met | extracted core, other blocks schematic with wire loads |
| 1 when RST_N, DONE and the code stay through a VIN droop within the range after calibration, 3.3 to 2.7 V over 1 us, 2 us there, back over 1 us, the clock running (R26) (`droop_kept`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| VOUT's largest excursion from 1.2 V from 1 us after VIN's return from the droop to 2.7 V (R26); the excursion during the droop is printed (`droop_vout`) | at least -12, at most 12 | -0.644 | mV | tt | -0.644 | -0.644 | met | extracted core, other blocks schematic with wire loads |
| 1 when a VIN brown-out to 2.2 V (1 us down, 2 us there, 1 us up) resets the FSM through the por's VIN check, RST_N below 0.1 V and DONE low when VIN is back; RST_N's minimum is printed (R26) (`brown_reset`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| 1 when DONE rises again after the brown-out, at least 1 us before the last window (R26) (`brown_done`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V after the search that follows the brown-out (R26) (`brown_vout`) | at least -12, at most 12 | -0.363 | mV | tt | -0.363 | -0.363 | met | extracted core, other blocks schematic with wire loads |
| code after the brown-out's search against the ramp's fresh search, in LSB (R26) (`brown_code`) | at most 1 | 0 |  | tt | 0 | 0 | met | extracted core, other blocks schematic with wire loads |
| highest VOUT through the VIN droop, the brown-out and the search after it: the lv rating (R26, R13) (`dip_peak`) | at most 1.32 | 1.2195 | V | tt | 1.2195 | 1.2195 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V after the whole circuit's own calibration with fixed-seed mismatch: the search deciding bits both ways; the code is printed (`vout_mismatch`) | at least -12, at most 12 | 1.257 | mV | tt sample 1 | 0.781 | 1.257 | met | extracted core, other blocks schematic with wire loads |
| highest VOUT from EN through calibration and the load steps: the rating of the lv devices on VOUT (R6, R13) (`vout_peak`) | at most 1.32 | 1.207 | V | ff | 1.2042 | 1.207 | met | extracted core, other blocks schematic with wire loads |
| VOUT from a DC start with EN low, before EN rises (R3) (`vout_before_en`) | at least -50, at most 50 | 0.56906 | mV | ff | 0.019223 | 0.56906 | met | extracted core, other blocks schematic with wire loads |
| 1 when the code and DONE stay through a 0.1 to 1 mA load step after calibration, clock stopped (R5) (`code_kept`) | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic with wire loads |
| VOUT's largest excursion from 1.2 V in the 1 us after DONE, as the comparator turns off (R13) (`vout_after_done`) | at least -12, at most 12 | -8.499 | mV | ff | -8.499 | -4.749 | met | extracted core, other blocks schematic with wire loads |
| highest voltage on the comparator's bias node IB_CMP after DONE: it feeds lv devices (second plan review, case 1) (`ibcmp_peak`) | at most 1.32 | 0.00041368 | V | ff | 4.7616e-06 | 0.00041368 | met | extracted core, other blocks schematic with wire loads |
| highest VOUT through the 0.1 to 1 mA load steps: the rating of the lv devices on VOUT (R6, R13) (`load_step_peak`) | at most 1.32 | 1.2054 | V | ff | 1.204 | 1.2054 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V at DC, mid code, at 0.1 and 1 mA: the ea's output reaches what the pass device needs at both ends (R6) (`loop_dc_err`) | at least -12, at most 12 | 1.4643 | mV | ff iload=0.0001 | 0.32305 | 1.4643 | met | extracted core, other blocks schematic with wire loads |
| loop gain margin, worst over every -180 degree crossing above the first unity crossing (second plan review, case 2) (`gain_margin`) | at least 10 | 14.303 | dB | ss iload=0.001 | 14.303 | 22.84 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V at 0.1 mA with the code found at 0.5 mA (transistors) (`vout_light`) | at least -12, at most 12 | 2.3007 | mV | ss sample 8 | -2.2377 | 2.3007 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V at 1 mA with the code found at 0.5 mA (transistors) (`vout_heavy`) | at least -12, at most 12 | -2.3849 | mV | ff sample 2 | -2.3849 | 2.2605 | met | extracted core, other blocks schematic with wire loads |
| VOUT - 1.2 V at the far end of -20 to 85 C from the calibration temperature, code held (R7) (`vout_drift`) | at least -12, at most 12 | -2.943 | mV | ff sample 2 | -2.943 | 2.3564 | met | extracted core, other blocks schematic with wire loads |
| phase margin of the bias's V-to-I loop that sets IB_DAC = VREF / R_u (R7) (`vtoi_margin`) | at least 60 | 83.377 | deg | ff | 83.377 | 84.299 | met | schematic with wire loads |
| VOUT at which the power-on reset releases (R4) (`por_rise`) | at least 0.95, at most 1.05 | 1.0448 | V | ss | 0.97888 | 1.0448 | met | schematic with wire loads |
| VOUT at which the power-on reset asserts again: below the undershoot limit's dip (R5) (`por_fall`) | at least 0.45, at most 0.65 | 0.47601 | V | ff | 0.47601 | 0.54855 | met | schematic with wire loads |
| VIN above which the power-on reset may release (R4) (`por_vin_ok`) | at least 2.35, at most 2.6 | 2.5142 | V | ss | 2.4483 | 2.5142 | met | schematic with wire loads |
| 1 when a 0.5 us EN low pulse leaves the reset released (R5: reset only on EN low for 1 us) (`por_en_glitch`) | at least 1 | 1 |  | tt | 1 | 1 | met | schematic with wire loads |
| EN-low time after which the power-on reset asserts: at least 1 us (R5) (`por_en_reset`) | at least 1 | 1.5119 | us | ff | 1.5119 | 3.9791 | met | schematic with wire loads |
| open-loop gain of the core from the amplifier's input to VOUT at 1 mA, bias currents from 20 MOhm mirrors (loop gain at least 74 dB through the divider) (`core_gain`) | at least 80 | 115.82 | dB | ff | 115.82 | 125.32 | met | extracted core |
| pieces of N+ outside an n-well farther than 20 um from a substrate tie (LU.b as the specification words it) (`lub`) | at most 0 | 0 |  | tt | 0 | 0 | met | layout (drawn core) |
| spaces beside wide lines below the kit's wide-line rules (Metal1 to Metal5, TopMetal2) (`wide_space`) | at most 0 | 0 |  | tt | 0 | 0 | met | layout (drawn core) |

The drawn blocks' own configurations in the same CI, each on its own extraction alone (the
block's area is signoff's `area_um2`; the core's 65777 um2):

| configuration | area (um2) | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | 15742 | bias branch current 10 us after a 10 us supply ramp, over its operating-point value (`bias_startup`) | at least 0.95, at most 1.05 | 1.0001 |  | ss | 1 | 1.0001 | met | extracted bias alone |
| por | 7881.7 | VOUT at which the power-on reset releases (R4), sources in place of the bias (`por_rise`) | at least 0.95, at most 1.05 | 1.0327 | V | ss | 1.0126 | 1.0327 | met | extracted por alone |
| divider | 5318.5 | phase of FB against VOUT at 2 MHz, FB loaded by 0.45 pF (R12) (`fb_phase`) | at least -5, at most 5 | -4.1148 | deg | ff | -4.1148 | -3.0691 | met | extracted divider alone |
| comparator | 4083.6 | input offset of the extracted comparator with nominal devices (`comp_offset_nominal`) | at least -0.25, at most 0.25 | -0.082 | mV | ss | -0.082 | -0.066 | met | extracted comparator alone |

Each of the four also met `lub` (0 pieces) and `wide_space` (0) on its GDS, and passed DRC and
LVS against its schematic without the wire loads. The layouts side by side are
`doc/blocks_layout.png`.

The whole-circuit runs of the same CI (the corners nominal; two fixed-seed mismatch samples
at tt; `cpu_s` is the run's own CPU seconds, on 8 cores):

| run | t_ready_us | vout_err_mv | iq_ua | vout_peak_v | vout_before_en_mv | code | code_second_trial | code_kept | ibcmp_peak_v | vout_done_dev_mv | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.50 | -0.279 | 84.0 | 1.205 | 0.019 | 63 | 32 | 1 | 9.5e-06 | -6.06 | 766 |
| ss | 16.00 | -0.326 | 65.1 | 1.204 | 0.105 | 63 | 32 | 1 | 4.8e-06 | -4.75 | 777 |
| ff | 14.00 | -0.389 | 108.3 | 1.207 | 0.569 | 62 | 32 | 1 | 0.00041 | -8.50 | 744 |
| tt sample 1 | 14.50 | +1.257 | 84.6 | 1.220 | 0.019 | 68 | 96 | 1 | 8.9e-06 | -4.74 | 770 |
| tt sample 2 | 14.50 | +0.781 | 86.1 | 1.208 | 0.018 | 60 | 32 | 1 | 9.2e-06 | -5.12 | 763 |

The search decides bits both ways in the whole circuit: at nominal devices it clears bit 6
and keeps bits 5 to 0 (63 at tt); sample 1 keeps bit 6 and ends at 68, sample 2 clears it
and ends at 60 (61 in the runs before the blocks' wire loads: the loads move its search by one
LSB; failure notes). `iq` is a row at the typical corner alone, as the specification states it;
the 108.3 uA at ff (85 C, 3.6 V) is printed and not judged. The VIN ramp with EN high, the
EN pulses and the VIN dips after it (`whole_modes`, tt, 3169 CPU seconds): DONE 21.0 us
after the ramp began, code 63, -0.353 mV; EN low 2 us after DONE and 0.5 us in mid-search
(during the trial of code 48) changed nothing; EN low 4 us after DONE and 3.5 us in
mid-search (code 48 again) each turned the regulator off and reset the FSM together, and the
search after them ended at code 63 with VOUT -0.296 mV, peaking at 1.205 V through the
restarts. Then VIN drooped to 2.7 V (1 us down, 2 us there, 1 us up): RST_N stayed at
1.19 V or above, DONE and code 63 stayed, VOUT moved by up to -8.17 mV during the droop and
was within -0.64 mV of 1.2 V from 1 us after VIN's return. A brown-out the same way to
2.2 V took RST_N to 0 V and DONE low through the por's VIN check; 12.5 us after VIN's
return DONE rose again on code 63 with VOUT -0.363 mV. VOUT peaked at 1.2195 V in the whole
run, as VIN came back from the brown-out (1.2154 V before the blocks' wire loads). The model put all of its 2000 draws in band at
every corner (worst -3.69 to -4.20 mV, sigma 1.07 to 1.09 mV), and its PSRR fit met the
transient measurement within 0.018 to 0.039 dB at 100 kHz.

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VIN | supply in | 2.7 to 3.6 V | I/O rail; feeds the bias, the amplifier and the pass device |
| VSS | ground | 0 V | |
| VOUT | supply out | 1.2 V | regulated output, 0.1 to 1 mA; also supplies the comparator, POR and FSM |
| VREF | in | 0.6 V | reference from outside, high impedance (amplifier, comparator, V-to-I and POR inputs) |
| EN | in | chip logic, 1.08 to 1.32 V | high runs the regulator and (re)starts a calibration; low for longer than the internal filter (1.5 to 4.0 us) turns the regulator off and resets the FSM together, a shorter low changes nothing; open is off (pulled down inside) |
| CLK | in | chip logic, 1.08 to 1.32 V | 2 MHz calibration clock; may stop once DONE is high |
| DONE | out | VOUT | high once calibration is over and the code is held |

## Commands

- `make -C work whole` runs the main job: the whole circuit, the core as its extracted layout,
  the other blocks as transistors and the FSM as kit-cell transistors, from EN to a
  calibrated output at the typical corner.
- `make -C work check` runs the tests (what CI runs through `.ci/run`): `setup` (the Python
  packages the project imports, pytest, numpy, klayout and matplotlib, from PyPI where python3 lacks
  them, and a check of the machine's tools), pytest on the project's own code, `signoff run`
  on each configuration in `signoff/`, one after the other, each with the machine's cores
  (`nproc`): the drawn blocks' (core, bias, por, divider, comparator) first, then the regulator's, whose runs share one pool of
  jobs; a table of the CPU seconds each bench took,
  then the list of open items, `signoff/pending`. `make -C work whole` runs `setup` too.

Other targets, run from `work/`: `xsch` (netlists from the schematics), `fsm` (the FSM from
SystemVerilog through Yosys to a SPICE subcircuit of kit cells), `layout` (the core and the
four blocks drawn by Magic), `drc`, `lvs`, `pex` (the core's), `png` (the layout pictures), `psrr CORNER=tt|ss|ff`, `model
CORNER=tt|ss|ff` (the model: block runs, 2000 draws, PSRR fit, noise), `logic` (the FSM's
bench and reset test in Icarus), `flow` (the FSM through the kit's stock OpenROAD flow),
`cal SEED=n` (two calibration samples at tt from that seed's draw), `sim BENCH=name
CORNER=name`, `plots` (the datasheet's curves, about 20 minutes), `ramp`
(the 1 ms VIN ramp),
`crossings` and `crossings-whole` (the crossings of the ranges, outside CI).

The user's guide with the electrical characteristics and the typical curves is the
datasheet in `doc/`.

CI's cost, from the clean-clone run of commit c626e90 named under Results (`.ci/run`, an empty
HOME, on a machine of 8 cores, beside no other run): `make -C work check` took 4061 s
(67.7 minutes); `/usr/bin/time` gave `.ci/run` 10,498 s of user and 63 s of
system CPU time (176.0 CPU-minutes) in 1:07:41 of wall time. The plan's budget for this
step is at most 180 CPU-minutes (met) and at most 30 minutes of `make -C work check` on 8
cores (not met: `whole_modes`, one run of the whole circuit, is 53 CPU-minutes by
itself). The last run held to two cores is that of 9bfa5a9 (121.3 minutes in `make -C work
check`, over CI's limit of 120; `ci_time` in the pending list). CPU seconds a run of each
bench, from the `cpu_s` line each run's log ends with (the CPU of that run's own process and
its children, not elapsed time), for the rows' runs:

| configuration | bench | runs | CPU s a run (mean) | CPU s a run (longest) | CPU s in all |
|---|---|---|---|---|---|
| kitreg | whole | 5 | 763.89 | 776.56 | 3819.47 |
| kitreg | whole_modes | 1 | 3168.81 | 3168.81 | 3168.81 |
| kitreg | cal | 60 | 16.38 | 27.05 | 982.72 |
| kitreg | comp | 90 | 7.18 | 11.57 | 645.99 |
| por | por_alone | 3 | 167.10 | 170.34 | 501.30 |
| kitreg | model | 3 | 82.38 | 89.71 | 247.14 |
| kitreg | por | 3 | 52.97 | 56.11 | 158.91 |
| kitreg | loop | 6 | 14.67 | 17.57 | 88.04 |
| kitreg | load_step | 3 | 26.94 | 28.16 | 80.81 |
| kitreg | fsm_flow | 1 | 58.73 | 58.73 | 58.73 |
| kitreg | psrr | 3 | 12.62 | 15.98 | 37.85 |
| kitreg | trim | 3 | 11.42 | 14.11 | 34.26 |
| comparator | comp_nominal | 3 | 7.49 | 8.03 | 22.47 |
| kitreg | noise | 3 | 4.73 | 5.54 | 14.19 |
| bias | bias_start | 3 | 4.24 | 4.42 | 12.72 |
| core | core_gain | 3 | 3.46 | 3.79 | 10.38 |
| core | rules | 1 | 10.33 | 10.33 | 10.33 |
| kitreg | bias_start | 3 | 1.41 | 1.43 | 4.23 |
| kitreg | vtoi | 3 | 0.36 | 0.39 | 1.08 |
| divider | divider_fb | 3 | 0.26 | 0.29 | 0.77 |
| comparator | rules | 1 | 0.76 | 0.76 | 0.76 |
| divider | rules | 1 | 0.67 | 0.67 | 0.67 |
| kitreg | fsm | 1 | 0.36 | 0.36 | 0.36 |
| bias | rules | 1 | 0.34 | 0.34 | 0.34 |
| por | rules | 1 | 0.33 | 0.33 | 0.33 |
| kitreg | fsm_reset | 1 | 0.19 | 0.19 | 0.19 |
| all | | 209 | | | 9902.85 |

The whole-circuit runs are most of it, every row, corner and sample of them kept; what sets
the wall time is `whole_modes`, which signoff starts after the locked rows' benches (about 7
minutes into the regulator's configuration) and which then runs alone to the end. Splitting
it into two runs that go side by side (the ramp with the EN pulses, and a calibration from
EN followed by the VIN dips) was drawn and run with the divider put back, where both stopped
at the por's release (failure notes); it is not in this release. The drawn blocks' own
configurations take about 5 minutes before the regulator's. The time-out of `whole_modes` is
140 minutes, the whole runs' 60.

## Tools

- **signoff**, the project's sign-off command: it runs the benches at the specification's
  corners and mismatch samples, checks the drawn core (DRC, LVS, extraction) and holds each
  figure to its row. Its last line is the verdict; only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed stands on the pending list.
- ngspice (with the kit's OSDI models), xschem, Magic, KLayout's Python module, Yosys with
  read_slang, Python 3 with pytest.
- The IHP SG13G2 kit under `PDK_ROOT`.

## Benches

Each bench is one ngspice deck in `benches/` (or a Python command), run by signoff at every
corner of its rows; every figure is printed as `name = number`. Each deck ends with its
elapsed time and `cpu_s`, the CPU seconds of its own ngspice process (`tools/cpu_seconds.py`:
this ngspice's `rusage totalcputime` prints elapsed time); the Python benches and the flow
print their own and their children's.

| bench | what it runs | what it prints |
|---|---|---|
| `whole` | the whole circuit from a DC start with EN low (VIN = {vdd}, a 100 us settling run); EN rises at 0.5 us, CLK runs at 2 MHz until 18.75 us; 0.5 mA drawn once VOUT passes 1 V; after calibration, clock stopped, the load steps 0.5 to 0.1 mA at 20.5 us and 0.1 to 1 mA at 22 us, 1 us edges; ends at 24.5 us | `vout_before_en_mv` (at 0.45 us), `t_ready_us` (EN to DONE with VOUT in band), `vout_err_mv` (mean over 19.6 to 20.4 us), `iq_ua` (VIN current less the load's, same window), `vout_peak_v`, `code`, `code_second_trial` (5.5 us before DONE), `code_kept` (code and DONE at 24.4 us as at 20.4 us), `ibcmp_peak_v` (IB_CMP after 19.6 us), `vout_done_dev_mv` (VOUT's largest excursion from 1.2 V in the 1 us after DONE, signed) |
| `whole_modes` | the whole circuit from every supply at 0 V (a 10 us settling run); VIN ramps to {vdd} over `tramp` (10 us; 1 ms in `make ramp`) from 0.5 us with EN high and CLK running throughout; 0.5 mA once VOUT passes 1 V; after the first calibration EN falls four times (times after the ramp's end): 2 us at 13.5 us and 4 us at 16.5 us (after DONE), 3.5 us at 30 us and 0.5 us at 43 us (in mid-search); then, from 51.5 us after the ramp, VIN dips twice with the clock running: a droop to 2.7 V (1 us down, 2 us there, 1 us up) and, 6 us later, a brown-out to 2.2 V the same way, followed by the search that the brown-out's reset starts; ends 76.5 us after the ramp (the dips add 25 us of simulated time) | `ramp_done`, `ramp_t_done_us`, `ramp_len_us`, `ramp_vout_err_mv` (mean over 12.6 to 13.4 us after the ramp), `ramp_code`, `ramp_vout_peak_v`; `en_short_kept` (the short lows leave EN_VIN, RST_N, DONE and the code as they were), `en_long_reset` (the long lows take EN_VIN and RST_N below 0.1 V together), `en_mid_search` (the mid-search lows begin inside a search), `en_done`, `en_vout_err_mv` (after the short low after DONE and after the last search, the worse), `en_code_dev` (code against the ramp's fresh search, LSB), `en_vout_peak_v` (from the first EN low to the droop); `droop_kept` (RST_N, DONE and the code through the droop), `droop_rstn_min_v`, `droop_vout_dev_mv` (VOUT's largest excursion from 1.2 V from 1 us after VIN's return to the brown-out), `droop_excursion_mv` (the same through the droop); `brown_reset` (RST_N below 0.1 V and DONE low when VIN is back), `brown_rstn_min_v`, `brown_done`, `brown_t_done_us` (VIN's return to DONE), `brown_vout_err_mv` (mean over the last 1 to 0.2 us), `brown_code`, `brown_code_dev` (against the ramp's search, LSB), `dip_vout_peak_v` (from the droop to the end) |
| `cal` (Python) | per mismatch sample: the comparator's offset from `comp.sp` with the sample's models; one DC sweep of bias, core, divider and comparator over every code at 0.5 mA, continued from one operating point at code 64 (a 1 TOhm shunt on every node): down to 0, out of 0 by the MSB's drive in 16 steps, up to 127, the trim inputs at VOUT's level or 0 V through 1 kOhm; the FSM's search replayed on its table, CMP = (FB - VREF > offset); one run at the found code from the sweep's own state: the load to 0.1 and 1 mA, then a DC sweep of temperature; where the sweep fails or leaves VOUT outside 1.0 to 1.4 V, a second try from a start-up transient's state, one operating point a run (`second_try` = 1) | `vout_err_uncal_mv` (code 64), `vout_err_mv`, `code`, `vout_err_light_mv` (0.1 mA), `vout_err_heavy_mv` (1 mA), `vout_err_drift_mv` (code held, the worse end of -20 to 85 C, reached by a DC sweep of temperature in steps of at most 5 C), `comp_offset_mv` |
| `trim` | a DC sweep of the code 0 to 127 (the trim inputs from sources through 1 kOhm), closed loop at 0.5 mA | `range_mv` (from 64 to the nearer end code, input-referred), `step_max_mv`, `dfb_dcode_sign`, `err_mid_mv` |
| `comp` | the comparator on VOUT = 1.2 V through 2 Ohm, IB from `bias` on VIN = {vdd}, CMP_CLK from a kit inverter, OUT into a kit flip-flop, INN at VREF through 1 kOhm, INP through 30 kOhm (the divider); a DC sweep finds the preamplifier's balance, then single clocked decisions, each a 0.16 us transient from the operating point (the clock edge at 20 ns), bracket the threshold within 1 mV of the balance (widened up to 8 mV) and bisect it to 0.0625 mV | `offset_mv` (above 0: INP must sit above INN for OUT to rise), `balance_mv` |
| `psrr` | AC of 1 V on the VIN source (0.5 Ohm), 1 mA, mid code; DC from a transfer-function analysis | `psrr_dc_db`, `psrr_100k_db`, `psrr_1m_db` |
| `load_step` | from the operating point at 0.1 mA, 1 mA from 20 us and 0.1 mA again from 60 us, 1 us edges, 100 pF of cmim | `undershoot_mv`, `overshoot_mv` (each from the value before its edge), `vout_peak_v` |
| `loop` | a probe at FB between the divider and the amplifier's input (double injection), at 0.1 and 1 mA, 100 pF of cmim, mid code | `pm_deg` (worst over every unity-gain crossing), `gm_db` (worst -\|T\| at every -180 degree crossing above the first unity crossing), `ugf_hz`, `gain_db`, `dc_phase_deg`, `vout_dc_err_mv` |
| `bias_start` | the operating point of the started bias, then VIN from 0 to {vdd} in 10 us with EN high, outputs loaded by kit devices standing for the blocks' input diodes | `ibias_ratio` (branch current 10 us after the ramp over its operating-point value) |
| `noise` | `.noise` at VOUT, 1 mA, 10 Hz to 1 MHz, comparator off | `vout_uvrms`, densities at 100 Hz, 10 kHz and 100 kHz, the least density |
| `por` | part A (VIN = {vdd}): VOUT ramps 0 to 1.3 V at 26 mV/us through 100 Ohm, down to 0.3 V and up again, then EN low for 0.5 us and later for 5 us, EN entering the bias, whose EN_OFF resets the por; part B: VOUT at 1.2 V, EN high, VIN from 0 to {vdd} in 200 us; RST_N into two kit flip-flops; from a 40 us settling run | `por_rise_v`, `por_fall_v` (VOUT where RST_N crosses VOUT / 2), `por_en_glitch_ok`, `por_en_reset_us`, `por_vin_ok_v` |
| `vtoi` | the V-to-I loop of `bias`: its closed-loop response H = VR / VREF, loop gain T = H / (1 - H) (a Tian probe in a scratch copy of the cell agreed within 0.1 degree at crossover) | `vtoi_pm_deg`, `vtoi_fu_hz`, `vtoi_dc_gain_db` |
| `core_gain` (core) | the extracted core alone at 1 mA, its bias currents from sources beside 20 MOhm, feedback at DC only (1 GH), 100 pF of cmim | `core_gain_db` (at 0.1 Hz), `core_vout_v` |
| `rules` (core, bias, por, divider, comparator) | `layout/rules.py` on the built GDS of the block, after checking that every port of the extracted netlist is a label in it | `lub_violations`, `wide_space_violations` |
| `divider_fb` (divider) | the extracted divider alone, VOUT from an ideal source with 1 V of AC, FB loaded by 0.45 pF (the ea's and comparator's gates, the upper end of the design review's R12 estimate) | `fb_ratio` (FB / VOUT at DC), `fb_phase_2mhz_deg` (the row), `fb_mag_2mhz` |
| `comp_nominal` (comparator) | `comp`'s bisection on the extracted comparator alone, nominal devices, its bias current (IB_CMP, 2.5 uA) from a source, bisected to 10 uV | `offset_mv` |
| `por_alone` (por) | `por`'s VOUT ramp (part A) and VIN ramp (part B) on the extracted por alone: VREF from a source, IB sunk at 0.5 uA by a behavioural sink that turns off at 0 V, EN_OFF low | `por_rise_v` (the row), `por_fall_v`, `por_vin_ok_v` |
| `model` (Python) | `benches/model_run.py`: block runs at the corner (the regulator's code sweep, 64-to-32 settling and temperature sweep; 14 mismatch runs of bias, core and divider at code 64; 100 dividers and 30 comparators on the mismatch sections; one trim DAC unit's gm / Id; the AC, `.noise` and a 30 us transient with a 50 mV, 100 kHz sine on VIN at 1 mA), then 2000 fixed-seed draws through the FSM's search (`model/kitreg_model.py`) and a rational fit of at most four poles to the AC run from 1 Hz to 10 MHz (`model/measure.py`) | `yield_pct`, `psrr_err_db` (fit against the transient's sine fit at 100 kHz), the worst draw and the draws' mean and sigma, every spread, `noise_uvrms`, and more |
| `fsm` (Icarus) | `benches/fsm_tb.sv`: the FSM against a behavioural loop (FB - VREF = offset + (code - 64) x 0.32 mV, a comparator with its own offset): 174 searches over offsets across and beyond the trim range, resets in mid-search, the clock stopped after DONE; the exact code of the same search replayed in the bench and FB(code) < VREF + offset < FB(code + 1), DONE's clock count, CMP_EN, CMP_CLK and the code held after DONE | `failures`, `checks` |
| `fsm_reset` (Icarus) | `benches/fsm_reset_tb.sv`: three FSMs from unknown registers (clock running, held low, held high), reset held then released through a search | `unknown_outputs` |
| `fsm_flow` | `flow/fsm/run.sh`: the FSM through the kit's stock OpenROAD flow (`flow/fsm/config.mk`, `constraint.sdc`) into `build/flow/fsm`, then `flow/fsm/slack.tcl` on the routed block with its extracted parasitics, one Liberty corner at a time (slow, fast) with a 5% derate | `route_violations`, `setup_slack_ns`, `hold_slack_ns` |

## Layout of the repository

- `design/kitreg/`: leaf cells as xschem schematics (bias, por, ea, trimdac, passfet, divider,
  comparator); `core.spice` and `kitreg.spice`, the hand-written levels above them;
  `gen/`, the scripts that type out the ea, trimdac and passfet schematics (those three files
  say so in their first lines).
- `layout/`: the drawn blocks: `core.tcl` (the core's assembly, which sources `ea.tcl`,
  `trimdac.tcl`, `passfet.tcl` and `cc.tcl`, each drawing one part from the kit's Magic
  device generators); `bias.tcl`, `por.tcl`, `divider.tcl` and `comparator.tcl`, each one
  block alone from the kit's generators, wired by hand; `marker_layers.py` (adds to a block's
  GDS the EXTBlock and nSD that Magic leaves off the kit's rppd and rhigh); `rules.py` (LU.b
  and the wide-line spaces measured as the specification words them) and `plot.py` (the
  layout pictures). Their output goes to `build/layout/`.
- `model/`: the model: `kitreg_model.py` (the calibrated output's equations, the FSM's
  search, the draws) and `measure.py` (the AC and noise tables, the PSRR's rational fit,
  the transient's sine fit, the noise integral).
- `flow/fsm/`: the FSM's OpenROAD flow (design config, SDC, the script and its slack script);
  its output goes to `build/flow/fsm/`.
- `rtl/sar_fsm.sv`: the FSM; `tools/`: its Yosys script, the script that types the
  synthesised netlist out as a SPICE subcircuit, `cpu_seconds.py` (a deck's own CPU time,
  run from its `.control` section), `run_times.py` (the table of CPU seconds a run from
  signoff runs' logs), `plots.py` (the datasheet's curves) and `wireloads.py` (the
  estimated wire loads of the blocks still simulated as schematics: a wrapper `<block>_wl`
  a block, with 2 fF a net and 0.5 fF a device terminal from every net to VSS, written by
  `make xsch` into `work/xsch/wireloads.spice`).
- `benches/`: one ngspice deck a bench; the Python benches `cal.py` (the calibration),
  `model_run.py` (the model's block runs) and `fsm.py` (the logic's benches), and
  `ngspice_run.py`, the ngspice runner and figure reader that the first two share.
- `signoff/`: the regulator's configuration (`kitreg.toml`, kind models, with its parts in
  `signoff/parts/`: `kitreg_modes.toml`, the whole circuit's runs at tt beyond the corners'
  (the VIN ramp, EN pulses and VIN dips, and two mismatch samples); the cells, the logic and
  the flow), the
  core's (`core.toml`, kind analog), each drawn block's (`bias.toml`, `por.toml`, `divider.toml`,
  `comparator.toml`, kind analog: the block alone on its extraction), the locked limits (an
  equal copy) and `pending`.
- `crossings/`: the configuration of the crossings of the ranges (outside CI).
- `tests/`: pytest for the project's own code; `tests/cases/` its inputs; `tests/faults/` the
  planted faults.
- `doc/`: the datasheet (`datasheet.md`) and its curves (`*.png` from `tools/plots.py`), the
  review table (`design_review.rst`), the design failures met (`failures.md`), the
  crossings' figures (`crossings.md`) and the layout pictures (`core_layout.png`, and
  `blocks_layout.png`: bias, POR, divider and comparator side by side), both made by `make
  png` from the built GDS.

## What is open

Everything not met or not built yet stands in `signoff/pending`, one line each with its
reason, and CI prints it after the sign-off runs. Every row of the specification is built
and met at its corners. Open:

- CI's cost: the two-core clean-clone run named above took more than the aim of 60 minutes
  in `make -C work check` (121.3 minutes, figures above). The six whole-circuit runs are most
  of it; `whole_modes` alone, with the VIN dips, is 68 minutes of one core and starts late.
  The steps taken are in the failure notes.
- The whole circuit at the six crossing corners (`make crossings-whole`) has not been run on
  the decks as they are (their charge tolerance is qualified on every run that CI makes, not
  on the crossings); the blocks' short benches were, and met every row (crossings
  document).
- The 1 ms VIN ramp (`make ramp`) has not been run to its end (hours of one core); the 10 us
  ramp runs in CI.
- The top-level netlist (`design/kitreg/kitreg.spice`) places bias, por, divider and
  comparator through their wire-load wrappers (`<block>_wl`, generated by `make xsch` into
  the file every deck that places it includes beside it), so it is a simulation netlist, not
  yet the one a macro's LVS can take: the wrappers go when the drawn blocks' extractions are
  put back, and the macro's netlist must place the bare blocks.
- Every analog block is drawn: the core and, each checked alone in its own configuration
  (`signoff/bias.toml`, `por.toml`, `divider.toml`, `comparator.toml`: DRC, LVS, extraction,
  the kit's rules and one row of its own on its extraction), bias, POR, divider and
  comparator. Their extractions are not yet put back into the regulator's configuration,
  which simulates them as schematics with their wire loads (`putback` in the pending list):
  with the divider and comparator put back, ngspice stopped the whole-circuit runs at the
  POR's release on every solver setting tried; the POR's extraction with the bias releases at
  1.057 V at ss (limit 1.05); the bias's extraction finger by finger found a dead operating
  point (failure notes). Fault 3 therefore still patches the divider's schematic alone
  (`fault3_layout`). Placing the FSM and the macro with its LEF are the plan's next steps.

The whole-circuit, comparator and calibration benches pass the kit cells' fast edges only with
tight charge control (chgtol 1e-16 in `whole` and `whole_modes`, 1e-15 in `comp` and `por`,
each the loosest at which every run that CI makes finished with the same figures), a clock
source with a vertex every 1 ns along each edge (the kit's MOS models have no Newton
limiting, so a step over a whole cell edge diverges), steps of at most 10 ns in the whole
decks, a 1 TOhm shunt on every node in the whole-circuit and calibration decks, KLU for the
larger matrices and a settled start from EN low; how each setting was found is in
`doc/failures.md`.
