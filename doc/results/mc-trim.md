# Mismatch of the trim DAC

| Run | |
|---|---|
| Written by | `make mc-trim` |
| Command | `signoff sim signoff/alertbias.toml trim --corner ss_cold --samples 50 -j 3 --out build/mc-trim` |
| Date | 2026-12-25 |
| Source | schematic, with up_core from its extracted layout |

The `trim` bench sweeps the trim code from 0 to 31 in each of 50 fixed-seed mismatch samples at ss_cold (1.62 V, -40 C, slow). DNL is each step's error in the LSB of its upper code, INL each code's error against (4 + code) x Iref / 16, and each sample's figure is the largest magnitude over the codes. The 3-sigma figure is the samples' mean plus three sample sigmas, which is the figure that signoff judges for these rows, and the mismatch runs of the sign-off configuration use the same seeds. `doc/results/mc-trim.csv` holds every sample.

| Figure | Mean (LSB) | Sigma (LSB) | 3 sigma (LSB) | Least (LSB) | Greatest (LSB) |
|---|---|---|---|---|---|
| `dnl_lsb` | 0.12858 | 0.00710 | 0.14987 | 0.10701 | 0.14730 |
| `inl_lsb` | 0.14854 | 0.03813 | 0.26292 | 0.09702 | 0.28802 |

Samples with a falling code: 0 of 50, with at most 0 such codes in one.

signoff's verdicts of the rows:

    row mismatch_dnl_trim, met on the schematic: 0.1498746 LSB (at most 0.5) at ss_cold, 3sigma of 50 samples; 2 values from 0.10728 to 0.14987
    row mismatch_inl_trim, met on the schematic: 0.2629186 LSB (at most 1) at ss_cold, 3sigma of 50 samples; 2 values from 0.034157 to 0.26292
    row mismatch_monotonic_trim, met on the schematic: 0 codes (at most 0) at ss_cold sample 1; 50 values from 0 to 0
