# Mismatch at low supply

| Run | |
|---|---|
| Written by | `make mc-lowv` |
| Command | `signoff sim signoff/alertbias.toml dc --corner ss_cold --samples 200 -j 2 --out build/mc-lowv` |
| Date | 2026-12-25 |
| Source | schematic, with up_core from its extracted layout |
| Nominal | `signoff sim signoff/alertbias.toml dc --corner ss_cold --samples 0 -j 2 --out build/mc-lowv-nominal` |

The `dc` bench is run with 200 fixed-seed mismatch samples at ss_cold (1.62 V, -40 C, slow), and once with mismatch off for the nominal figures. Each figure is the signed error of an output against its share of the current that enters `iref`. Sigma (to three significant figures), least and greatest are printed by signoff, the mean is taken over the samples' own figures, and 3 sigma is three times sigma.

| Output | Figure | Nominal (%) | Mean (%) | Sigma (%) | 3 sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) | Least (%) | Greatest (%) |
|---|---|---|---|---|---|---|---|---|---|
| iout_up | `dev_up_pct` | -0.0015075 | +0.0235 | 0.288 | 0.864 | -0.8405 | +0.8875 | -0.71073 | +0.77084 |
| iout_dn | `dev_dn_pct` | +5.7337e-05 | -0.0082 | 0.198 | 0.594 | -0.6022 | +0.5858 | -0.42227 | +0.55228 |
| iout_5u | `dev_5u_pct` | +5.5561e-05 | +0.0125 | 0.245 | 0.735 | -0.7225 | +0.7475 | -0.64199 | +0.88777 |
| iout_2u5 | `dev_2u5_pct` | +5.4561e-05 | +0.0168 | 0.304 | 0.912 | -0.8952 | +0.9288 | -0.9122 | +0.79665 |

The specification's limit is 1.5% on 3 sigma of `iout_up`. signoff judges it on the larger end of mean plus or minus 3 sigma:

    row mismatch_up, met on the schematic: 0.887837 % (at most 1.5) at ss_cold, 3sigma of 200 samples; 2 values from -0.84092 to 0.88784
