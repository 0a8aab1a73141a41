# The crossings of the ranges

Each block's shortest bench, run once outside CI at the corners where the specification's
ranges cross: slow and cold (`ss`: slow MOS, -20 C, 2.7 V, wcs passives, the sign-off
corner), fast and hot at low supply (`ff_hot_low`: ff, 85 C, 2.7 V), slow and hot at high
supply (`ss_hot_high`: ss, 85 C, 3.6 V), fast and cold (`ff_cold_high`: ff, -20 C, 3.6 V),
and passives against transistors (`ss_bcs`: ss MOS, -20 C, 2.7 V, bcs resistors and caps;
`ff_wcs`: ff MOS, 85 C, 3.6 V, wcs resistors and caps). The corners are in
`crossings/kitreg_crossings.toml`, which includes the sign-off configuration; `make -C work
crossings` and `make -C work crossings-whole` run them (`signoff sim`, nominal devices; the
comparator with its 30 mismatch samples). The blocks' figures below, but the comparator's,
are from the core's extracted layout and the other blocks' xschem netlists (`signoff sim`
with `--out build/crossings`, sources of commit c22259f: the bias with its EN filter and
soft start, the por without its own EN filter). The comparator's are from the sources of
commit 5aa2817 (`--out build/crossings_x`): the comparator has not changed since, and the
bias that feeds it differs only in its EN path, which is static with EN high; they were not
run again. The whole circuit's are from the schematic core (`--out build/crossings_whole`,
sources of commit 5d1a000, before the extraction was put back) and were not run again on
the new EN path (next section). Limits are the rows of the sign-off
configuration; "met" means every crossing corner holds the row.

## Blocks

All rows of the blocks' benches are met at every crossing corner.

### bias_start

| corner | `ibias_ratio` |
|---|---|
| ss | 1 |
| ff_hot_low | 1 |
| ss_hot_high | 1 |
| ff_cold_high | 1 |
| ss_bcs | 1 |
| ff_wcs | 1 |

### vtoi

| corner | `vtoi_pm_deg` | `vtoi_fu_hz` |
|---|---|---|
| ss | 84.5 | 7.713e+05 |
| ff_hot_low | 83.58 | 9.713e+05 |
| ss_hot_high | 84.89 | 7.164e+05 |
| ff_cold_high | 83.15 | 1.097e+06 |
| ss_bcs | 83.54 | 1.012e+06 |
| ff_wcs | 84.53 | 7.587e+05 |

### por

| corner | `por_rise_v` | `por_fall_v` | `por_vin_ok_v` | `por_en_glitch_ok` | `por_en_reset_us` |
|---|---|---|---|---|---|
| ss | 1.041 | 0.5678 | 2.511 | 1 | 3.956 |
| ff_hot_low | 0.9828 | 0.4756 | 2.44 | 1 | 1.546 |
| ss_hot_high | 0.978 | 0.5273 | 2.412 | 1 | 3.046 |
| ff_cold_high | 1.033 | 0.559 | 2.561 | 1 | 1.835 |
| ss_bcs | 1.018 | 0.5661 | 2.485 | 1 | 1.969 |
| ff_wcs | 0.9978 | 0.4709 | 2.48 | 1 | 3.011 |

### trim

| corner | `range_mv` | `step_max_mv` | `dfb_dcode_sign` |
|---|---|---|---|
| ss | 20.74 | 0.3411 | 1 |
| ff_hot_low | 20.97 | 0.3443 | 1 |
| ss_hot_high | 20.14 | 0.3262 | 1 |
| ff_cold_high | 18.86 | 0.3071 | 1 |
| ss_bcs | 21.37 | 0.3509 | 1 |
| ff_wcs | 19.21 | 0.3183 | 1 |

### loop

| corner | `pm_deg` | `gm_db` | `ugf_hz` | `vout_dc_err_mv` |
|---|---|---|---|---|
| ss, 0.1 mA | 90.41 | 22.01 | 1.821e+06 | 0.3638 |
| ss, 1 mA | 94.08 | 14.06 | 1.771e+06 | 0.3231 |
| ff_hot_low, 0.1 mA | 84.23 | 22.66 | 2.578e+06 | 0.9055 |
| ff_hot_low, 1 mA | 91.47 | 15.1 | 2.486e+06 | 0.473 |
| ss_hot_high, 0.1 mA | 89.2 | 22.94 | 1.84e+06 | 0.4626 |
| ss_hot_high, 1 mA | 93.87 | 14.64 | 1.781e+06 | 0.3426 |
| ff_cold_high, 0.1 mA | 85.59 | 21.24 | 2.942e+06 | 0.4065 |
| ff_cold_high, 1 mA | 91.48 | 14.32 | 2.841e+06 | 0.3241 |
| ss_bcs, 0.1 mA | 86.55 | 21.65 | 2.616e+06 | 0.3787 |
| ss_bcs, 1 mA | 91.94 | 14.62 | 2.526e+06 | 0.3376 |
| ff_wcs, 0.1 mA | 88.67 | 22.86 | 1.904e+06 | 0.6998 |
| ff_wcs, 1 mA | 93.69 | 14.43 | 1.849e+06 | 0.3932 |

### psrr

| corner | `psrr_dc_db` | `psrr_100k_db` |
|---|---|---|
| ss | 92.71 | 49.92 |
| ff_hot_low | 81.12 | 52.47 |
| ss_hot_high | 101.6 | 49.34 |
| ff_cold_high | 91.85 | 54.13 |
| ss_bcs | 92.77 | 52.8 |
| ff_wcs | 83.29 | 49.84 |

### load_step

| corner | `undershoot_mv` | `overshoot_mv` | `vout_peak_v` |
|---|---|---|---|
| ss | 3.504 | 3.82 | 1.204 |
| ff_hot_low | 4.345 | 4.495 | 1.205 |
| ss_hot_high | 4.285 | 4.625 | 1.205 |
| ff_cold_high | 2.844 | 2.911 | 1.203 |
| ss_bcs | 3.239 | 3.263 | 1.204 |
| ff_wcs | 4.249 | 4.686 | 1.205 |

### noise

| corner | `vout_uvrms` |
|---|---|
| ss | 85.85 |
| ff_hot_low | 86.78 |
| ss_hot_high | 106.4 |
| ff_cold_high | 65.39 |
| ss_bcs | 71.45 |
| ff_wcs | 100.6 |

### comp (30 fixed-seed mismatch samples a corner, `--out build/crossings_comp`)

| corner | `offset_mv` sigma | least | greatest |
|---|---|---|---|
| ss | 0.473 | -0.879 | 1.016 |
| ff_hot_low | 0.504 | -1.267 | 1.021 |
| ss_hot_high | 0.503 | -1.126 | 0.968 |
| ff_cold_high | 0.463 | -0.940 | 0.997 |
| ss_bcs | 0.479 | -0.924 | 1.008 |
| ff_wcs | 0.495 | -1.197 | 1.027 |

The row `comp_offset` (sigma at most 1 mV) is met at every crossing corner (sources of
commit 5aa2817).

## The whole circuit

Not run again since the EN path changed (commit c22259f, `whole` now 24.5 us with a 1 TOhm
shunt on every node, `whole_ramp` now `whole_modes` with the EN pulses after the ramp): the
figures below are of the circuit before it, and the crossing runs of the whole circuit stand
in the pending list (`crossings_whole`). At the sign-off corners the new circuit meets every
row (README).

`whole` and `whole_ramp` (10 us VIN ramp with EN high), schematic core, nominal devices
(`--out build/crossings_whole`, sources of commit 5d1a000).

| corner | `t_ready_us` | `vout_err_mv` | `iq_ua` | `vout_peak_v` | `code` | `code_kept` | `vout_done_dev_mv` | `vout_before_en_mv` |
|---|---|---|---|---|---|---|---|---|
| ss | 18.00 | -0.316 | 65.4 | 1.2041 | 63 | 1 | -4.39 | 0.065 |
| ff_hot_low | 13.50 | -0.092 | 102.9 | 1.2067 | 63 | 1 | -7.52 | 0.471 |
| ss_hot_high | stopped | | | | | | | 0.621 |
| ff_cold_high | 14.50 | -0.245 | 88.9 | 1.2061 | 63 | 1 | -6.64 | 0.156 |
| ss_bcs | 15.00 | -0.306 | 81.2 | 1.2042 | 63 | 1 | -5.60 | 0.033 |
| ff_wcs | 15.50 | -0.157 | 88.2 | 1.2062 | 63 | 1 | -5.98 | 1.314 |

| corner | `ramp_done` | `ramp_t_done_us` | `ramp_vout_err_mv` | `ramp_code` | `ramp_vout_peak_v` |
|---|---|---|---|---|---|
| ss | 1 | 23.50 | -0.319 | 63 | 1.2041 |
| ff_hot_low | 1 | 22.00 | -0.092 | 63 | 1.2151 |
| ss_hot_high | 1 | 20.00 | -0.241 | 63 | 1.2044 |
| ff_cold_high | 1 | 20.50 | -0.247 | 63 | 1.2061 |
| ss_bcs | 1 | 23.00 | -0.313 | 63 | 1.2043 |
| ff_wcs | 1 | 20.50 | -0.158 | 63 | 1.2084 |

Every row of `whole` and `whole_ramp` is met where the run finished. The quiescent current
at `ff_hot_low` (85 C) reads 102.9 uA; the specification states quiescent current at the
typical corner only (row `iq`, 84.5 uA at tt), so this figure is recorded and not judged.

At `ss_hot_high` the whole-circuit bench stopped in ngspice at 10.75 us ('timestep too
small', node vin, at a comparator evaluation edge) before calibration ended, so its figures
are missing above. Rerun on the extracted core (`signoff sim` of a scratch configuration
with the same corner, `--out build/scratch/shh`, sources of commit 5aa2817): the nominal run
finished and met every row (`t_ready_us` 15.50, `vout_err_mv` -0.241, `vout_peak_v` 1.2045,
code 63); of two mismatch samples, sample 1 stopped the same way at 11.75 us and sample 2
finished and met every row (`t_ready_us` 15.50, `vout_err_mv` +1.119, code 68). The stop is listed as open in
the pending list and noted among the design failures; `whole_ramp` finished and met its rows
at the same corner.

Rerun on the sources of commit 57d6d49 (the FSM's CMP_CLK gated by CMP_EN), the same
scratch configuration with two samples (`--out build/scratch/shh2`): with the whole deck's
charge tolerance then, chgtol 1e-17, the nominal run and both samples finished and met every
row (`vout_err_mv` -0.241, -1.830 and +1.119; codes 63, 58 and 68). The deck now uses
chgtol 1e-16 to keep CI within its time (the failure notes): with it, sample 1 stopped at
13.75 us in the same way (`build/scratch/shh3`), so the crossing stays open.

