# kitreg

kitreg is a capacitor-less 1.2 V low-dropout regulator for IHP SG13G2, for the analog tile of
a small mixed-signal chip. It runs from the 2.7 to 3.6 V I/O rail, holds VOUT within 1.2 V
±12 mV at 0.1 to 1 mA from -20 to 85 C into 100 pF of on-chip cap_cmim, and removes its error
amplifier's offset at start-up: a successive-approximation search on a 7-bit current trim in
the amplifier's folded nodes, run by a small FSM of the kit's standard cells, which stops its
clock when it is done.

## Block diagram

```
                 VIN 2.7-3.6 V
                  │
 EN ──► bias ─────┼── EN_VIN, IB_EA, IB_DAC ──► core ─────────────────────────────┐
        beta-mult │                              ea ──gate──► passfet ──► VOUT ───┼──► load
        V-to-I    │                              ▲ fold nodes ◄── Cc ── VOUT      │    100 pF cmim
        start-up  │                            trimdac ◄── TRIM, TRIM_N           │    + 0.1..1 mA
                  │                                           ▲           divider (rppd 1:1)
 VREF 0.6 V ──────┼──► ea.INN, comparator, bias V-to-I, por   │                   │
                  │    ea.INP, comparator ◄────────── FB 0.6 V┼───────────────────┘
                  └── IB_CMP, IB_POR (sunk) ◄── VOUT domain (1.2 V, lv devices):
                                          comparator ──CMP──► sar_fsm ──► TRIM, TRIM_N, DONE
 CLK 2 MHz ─────────────────────────────────────────────────► sar_fsm (clocks gated after DONE)
                                          por (VOUT, VIN, EN) ──RST_N──► sar_fsm
```

Sign chain: FB drives the amplifier's INP and VREF its INN (the pass device inverts); a higher
trim code raises FB; the comparator's CMP is 1 when FB is above VREF, and the FSM then clears
the trial bit.

## Results

The rows below are `spec/table.md` of `signoff run signoff/kitreg.toml` in `.ci/run` on a clean
clone of commit 70e9f62 (2026-12-25, with an empty HOME; the project's specification beside
it). Every figure is from the schematic: xschem netlists with estimated wire loads; none is
from an extracted layout, though some rows' texts say extracted (the core is not drawn yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT - 1.2 V after the whole circuit's own calibration, 0.5 mA load, typical corner (transistors) | at least -12, at most 12 | 0.344 | mV | tt | 0.344 | 0.344 | met on the schematic |
| VOUT - 1.2 V after the whole circuit's own calibration, 0.5 mA load (transistors) | at least -12, at most 12 | 0.874 | mV | ff | 0.324 | 0.874 | met on the schematic |
| from EN rising to calibration done with VOUT in band (whole circuit, transistors) | at most 40 | 18.154 | us | ss | 13.641 | 18.154 | met on the schematic |
| quiescent current from VIN after calibration, comparator and FSM stopped (transistors) | at most 100 | 83.228 | uA | tt | 83.228 | 83.228 | met on the schematic |
| VOUT - 1.2 V after calibration at 0.5 mA, 20 fixed-seed mismatch samples at each corner (transistors, extracted core) | at least -12, at most 12 | -3.05 | mV | tt sample 7 | -3.05 | 1.92 | met on the schematic |
| VOUT - 1.2 V at the mid trim code, before calibration; printed beside vout_cal, no limit | no limit | 2.02 |  | tt sample 1 | -7.03 | 6.1 | measured on the schematic (stretch) |
| input-referred trim from the mid code to the nearer end code (each side at least 15 mV) | at least 15 | 19.864 | mV | tt | 19.864 | 20.736 | met on the schematic |
| largest input-referred change between adjacent trim codes | at most 0.5 | 0.34111 | mV | ss | 0.32303 | 0.34111 | met on the schematic |
| input offset sigma of preamplifier and StrongARM comparator, 30 mismatch samples a corner | at most 1 | 0.49641 | mV | ff, sigma of 30 samples | 0.44961 | 0.49641 | met on the schematic |
| PSRR at DC, 1 mA load (transistors, extracted core) | at least 45 | 68.206 | dB | ff | 68.206 | 98.802 | met on the schematic |
| PSRR at 100 kHz, 1 mA load (transistors, extracted core) | at least 20 | 48.353 | dB | ss | 48.353 | 50.579 | met on the schematic |
| PSRR at 100 kHz, 1 mA load: the stretch goal | at least 26 | 48.353 | dB | ss | 48.353 | 50.579 | met on the schematic (stretch) |
| VOUT dip for a 0.1 to 1 mA load step with a 1 us edge, 100 pF cap_cmim load (transistors, extracted core) | at most 300 | 5.353 | mV | ff | 4.535 | 5.353 | met on the schematic |
| loop phase margin at 0.1 and 1 mA, 100 pF cap_cmim load (transistors) | at least 45 | 80.581 | deg | ff iload=0.0001 | 80.581 | 93.411 | met on the schematic |
| bias branch current 10 us after a 10 us supply ramp, over its operating-point value (transistors) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| output noise 10 Hz to 1 MHz at 1 mA, an estimate from .noise (ngspice has no periodic noise analysis) | at most 150 | 83.562 | uV | ss | 81.588 | 83.562 | met on the schematic (stretch) |
| share of 2000 draws of amplifier offset, divider ratio, comparator offset and trim-step error in band after the SAR search (model) | at least 99 |  | % |  |  |  | not measured |
| \|model - transistors\| PSRR at 100 kHz, 1 mA (model against a transistor-level run at the same corner) | at most 3 |  | dB |  |  |  | not measured |
| failed checks of the FSM's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| FSM outputs unknown after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| detailed-route violations of the FSM in the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed FSM, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed FSM, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| highest VOUT from EN through calibration and the load steps (lv devices on VOUT, R6) | at most 1.45 | 1.3344 | V | ff | 1.2878 | 1.3344 | met on the schematic |
| VOUT from a DC start with EN low, before EN rises (R3) | at least -50, at most 50 | 0.91759 | mV | ff | 0.067005 | 0.91759 | met on the schematic |
| 1 when the code and DONE stay through a 0.1 to 1 mA load step after calibration, clock stopped (R5) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| highest voltage on the comparator's bias node IB_CMP after DONE: it feeds lv devices (second plan review, case 1) | at most 1.32 | 0.00041475 | V | ff | 5.5597e-06 | 0.00041475 | met on the schematic |
| highest VOUT through the 0.1 to 1 mA load steps (R6) | at most 1.45 | 1.2065 | V | ff | 1.205 | 1.2065 | met on the schematic |
| VOUT - 1.2 V at DC, mid code, at 0.1 and 1 mA: the ea's output reaches what the pass device needs at both ends (R6) | at least -12, at most 12 | 1.4645 | mV | ff iload=0.0001 | 0.32306 | 1.4645 | met on the schematic |
| loop gain margin, worst over every -180 degree crossing above the first unity crossing (second plan review, case 2) | at least 10 | 14.728 | dB | ss iload=0.001 | 14.728 | 23.257 | met on the schematic |
| VOUT - 1.2 V at 0.1 mA with the code found at 0.5 mA (transistors) | at least -12, at most 12 | -3.02 | mV | tt sample 7 | -3.02 | 1.95 | met on the schematic |
| VOUT - 1.2 V at 1 mA with the code found at 0.5 mA (transistors) | at least -12, at most 12 | -3.23 | mV | ff sample 7 | -3.23 | 1.91 | met on the schematic |
| VOUT - 1.2 V at the far end of -20 to 85 C from the calibration temperature, code held (R7) | at least -12, at most 12 | -3.9544 | mV | ff sample 7 | -3.9544 | 2.2788 | met on the schematic |
| phase margin of the bias's V-to-I loop that sets IB_DAC = VREF / R_u (R7) | at least 60 | 83.57 | deg | ff | 83.57 | 84.497 | met on the schematic |
| VOUT at which the power-on reset releases (R4) | at least 0.95, at most 1.05 | 1.0403 | V | ss | 0.97848 | 1.0403 | met on the schematic |
| VOUT at which the power-on reset asserts again: below the undershoot limit's dip (R5) | at least 0.45, at most 0.65 | 0.47636 | V | ff | 0.47636 | 0.56797 | met on the schematic |
| VIN above which the power-on reset may release (R4) | at least 2.35, at most 2.6 | 2.512 | V | ss | 2.4481 | 2.512 | met on the schematic |
| 1 when a 0.5 us EN low pulse leaves the reset released (R5: reset only on EN low for 1 us) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| EN-low time after which the power-on reset asserts: at least 1 us (R5) | at least 1 | 1.7579 | us | ff | 1.7579 | 4.1077 | met on the schematic |

The whole-circuit bench in the same run, one transient a corner from EN to a calibrated
output (schematic, nominal devices, no mismatch: the search ends at the mid code 64 at each
corner, after trying 96 for bit 5):

| corner | t_ready_us | vout_err_mv | iq_ua | vout_peak_v | vout_before_en_mv | code | code_second_trial | code_kept | ibcmp_peak_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.65 | +0.344 | 83.2 | 1.317 | 0.079 | 64 | 96 | 1 | 1e-05 |
| ss | 18.15 | +0.324 | 64.5 | 1.288 | 0.067 | 64 | 96 | 1 | 5.6e-06 |
| ff | 13.64 | +0.874 | 107.5 | 1.334 | 0.918 | 64 | 96 | 1 | 0.00041 |

`iq` is a row at the typical corner alone, as the specification states it; the 107.5 uA at ff
(85 C, 3.6 V) is printed and not judged.

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VIN | supply in | 2.7 to 3.6 V | I/O rail; feeds the bias, the amplifier and the pass device |
| VSS | ground | 0 V | |
| VOUT | supply out | 1.2 V | regulated output, 0.1 to 1 mA; also supplies the comparator, POR and FSM |
| VREF | in | 0.6 V | reference from outside, high impedance (amplifier, comparator, V-to-I and POR inputs) |
| EN | in | chip logic, 1.08 to 1.32 V | high runs the regulator; open or low is off (pulled down inside) |
| CLK | in | chip logic, 1.08 to 1.32 V | 2 MHz calibration clock; may stop once DONE is high |
| DONE | out | VOUT | high once calibration is over and the code is held |

## Commands

- `make -C work whole` runs the main job: the whole circuit, every block as transistors and
  the FSM as kit-cell transistors, from EN to a calibrated output at the typical corner.
- `make -C work check` runs the tests (what CI runs through `.ci/run`): pytest on the
  project's own measurement code, `signoff run` on each configuration in `signoff/`, then the
  list of open items, `signoff/pending`.

A clean-clone run of `.ci/run` on an 8-core machine took 42 minutes (2516 s) in `make -C work check`
(commit 70e9f62); most of it goes to the 90 comparator runs, the 60 calibration runs and
the whole-circuit run at each corner (about 20 minutes of one core each). That is over the
specification's aim of 30 minutes.

Other targets, run from `work/`: `xsch` (netlists from the schematics), `fsm` (the FSM from
SystemVerilog through Yosys to a SPICE subcircuit of kit cells), `psrr CORNER=tt|ss|ff`,
`cal SEED=n` (one calibration sample at tt), `sim BENCH=name CORNER=name`.

## Tools

- **signoff**, the project's sign-off command: it runs the benches at the specification's
  corners and mismatch samples and holds each figure to its row. Its last line is the verdict;
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
  the pending list.
- ngspice (with the kit's OSDI models), xschem, Yosys with read_slang, Python 3 with pytest.
- The IHP SG13G2 kit under `PDK_ROOT`.

## Layout of the repository

- `design/kitreg/`: leaf cells as xschem schematics (bias, por, ea, trimdac, passfet, divider,
  comparator); `core.spice` and `kitreg.spice`, the hand-written levels above them;
  `gen/`, the scripts that type out the ea, trimdac and passfet schematics (those three files
  say so in their first lines).
- `rtl/sar_fsm.sv`: the FSM; `tools/`: its Yosys script and the script that types the
  synthesised netlist out as a SPICE subcircuit.
- `benches/`: one ngspice deck a bench, and `cal.py`, the calibration bench.
- `signoff/`: the configuration, the locked limits (an equal copy) and `pending`.
- `tests/`: pytest for the project's measurement code; `tests/cases/` its inputs;
  `tests/faults/` the planted faults.
- `docs/review.md` (the design review's findings and what shows each handled),
  `docs/failures.md` (design failures met), `doc/design_review.rst` (cases of a second review
  of the plan).

## What is open

Everything not met or not built yet stands in `signoff/pending`, one line each with its
reason, and CI prints it after the sign-off runs. In short:

- Nothing is drawn yet: the core's layout, its extraction put back into the rows that the
  specification marks extracted, its configuration of kind analog and the `rules` bench. Every
  figure above is from the schematic (xschem netlists with estimated wire loads).
- The model (error budget over 2000 draws, PSRR fit, noise spectrum) and its rows `yield` and
  `model_psrr`; the FSM's self-checking bench, its reset test in Icarus and its run through the
  kit's stock OpenROAD flow (rows `fsm_*`); faults 2 to 4, which come with those parts.
- The VIN-ramp run with EN high (`whole_ramp`, R4), each block's shortest bench at the
  crossings of the ranges, and the datasheet.
- In the run above every row that was measured is met; the seven rows 'not measured' are
  those of the model and the FSM's flow and benches, above.

The whole-circuit, comparator and calibration benches pass the kit cells' fast edges only with
short time steps, KLU for the larger matrices and a settled start from EN low; how each
setting was found is in `docs/failures.md`.
