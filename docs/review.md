# Review table

One line for each finding of the plan's design review (R1 to R12, in the design review of the
architecture): the run or test that shows it handled, or the step that will. "Schematic" means
a transistor-level run of the xschem netlists with estimated wire loads; nothing here is from
an extracted layout yet.

| id | handled how | shown by | state |
|---|---|---|---|
| R1 | FB on ea.INP, VREF on ea.INN; the sign chain written once, in the top level's header and in the FSM's | `loop` prints the phase near DC (about 0 degrees: negative feedback); `trim` prints `dfb_dcode_sign` = +1; `whole` regulates (`vout_tt`) | see the table of results in the README |
| R2 | Cc from VOUT into the output-side fold node FOLDB (core level) | `loop` at 0.1 and 1 mA and `psrr` at tt, ss, ff (CI); crossings slow-hot and fast-cold not run yet | crossings open (pending) |
| R3 | EN enters single-ended through an hv NMOS against an rhigh pull-up, with a pull-down for an open EN (bias) | `whole` prints `vout_before_en_mv` from a DC start with EN low (own row `vout_before_en`) | CI |
| R4 | resistor-defined defaults keep the pass gate at VIN until EN and BIAS_OK; POR holds reset unbiased and needs VIN above 2.5 V | `por` prints `por_vin_ok_v`; the VIN-ramp run `whole_ramp` (10 us and 1 ms ramps with EN high) is not built yet | `whole_ramp` pending |
| R5 | POR falls only below 0.65 V or after EN low for 1 us | `por` prints `por_fall_v` and `por_en_glitch_ok`; `whole` continues after DONE with the clock stopped through a 0.1 to 1 mA step and prints `code_kept` | CI |
| R6 | wide-swing cascode mirror in the ea | `loop` prints `vout_dc_err_mv` at 0.1 and 1 mA (own row `loop_dc_err`); `vout_peak_v` in `whole` and `load_step` (own rows) | CI |
| R7 | IB_DAC = VREF / R_u from the bias's V-to-I; ea pair in weak inversion on the beta multiplier's current | `cal` prints `vout_err_drift_mv` (own row `vout_drift`); `vtoi` prints the V-to-I loop's phase margin | CI; the model's temperature draws not built yet |
| R8 | NMOS-input preamplifier (chosen from a first run at ss, -20 C: a PMOS pair leaves 86 mV for its tail there), pair 192 um2 each | `comp` over 30 samples at tt, ss, ff (locked row `comp_offset`) | CI |
| R9 | 127 separate lv NMOS units of 50 um2 in strong inversion, hv cascodes per side | `trim` prints `step_max_mv`; `cal` over 20 samples at every corner | CI; the model's DNL draws not built yet |
| R10 | every bench's load current draws only once VOUT passes 1 V | `whole` | CI |
| R11 | one `whole` run timed at tt before three corners; only the measured nodes saved | CI wall time in the README | CI |
| R12 | the loop bench breaks the loop with a probe at FB that keeps FB's loads on both sides; a cmim across the divider's upper leg | `loop` | CI |

The cases of the second review of the plan are in the project's design-review notes
(doc/design_review.rst).
