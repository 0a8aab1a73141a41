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

RESULTS_TABLE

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
- Any row of the table above that is not met, with its measured figure.

The whole-circuit bench is slow: the kit's standard cells switch in about 0.1 ns, and ngspice
only passes their clock edges with a tight charge tolerance and a short largest time step (see
`docs/failures.md`).
