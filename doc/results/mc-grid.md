# Mismatch at the corners of least headroom

| Run | |
|---|---|
| Written by | `make mc-grid` |
| Command, sf_cold | `signoff sim signoff/corners.toml dc --corner sf_cold --samples 50 -j 2 --out build/mc-grid/sf_cold` |
| Nominal, sf_cold | `signoff sim signoff/corners.toml dc --corner sf_cold --samples 0 -j 2 --out build/mc-grid/sf_cold-nominal` |
| Command, sf_cold_highv | `signoff sim signoff/corners.toml dc --corner sf_cold_highv --samples 50 -j 2 --out build/mc-grid/sf_cold_highv` |
| Nominal, sf_cold_highv | `signoff sim signoff/corners.toml dc --corner sf_cold_highv --samples 0 -j 2 --out build/mc-grid/sf_cold_highv-nominal` |
| Corners chosen from | `doc/results/corners.csv` (signoff run signoff/corners.toml -j 2, run 2026-12-25, ended in SIGNOFF PASS) |
| Date | 2026-12-25 |
| Source | schematic, with up_core from its extracted layout |

The `dc` bench is run with 50 fixed-seed mismatch samples at each of the two corners whose smallest saturation headroom of a loop amplifier (rows `sat_up_pair`, `sat_up_load`, `sat_feed_pair`, `sat_feed_load`, `sat_dn_pair`, `sat_dn_load`) is least in `doc/results/corners.csv`, and once at each with mismatch off for the nominal figures. Each figure is the signed error of an output against its share of the current that enters `iref`. Sigma, least and greatest are printed by signoff, the mean is taken over the samples' own figures, and 3 sigma is three times sigma.

The specification's limit is 1.5% on 3 sigma of `iout_up`, which `signoff sim` judges on the larger end of mean plus or minus 3 sigma at each corner below. The sign-off run judges that row at ss_cold only, so these verdicts gate nothing.

| Corner | Smallest headroom | Row | Chosen |
|---|---|---|---|
| sf_cold | 84.68 mV | `sat_up_pair` | yes |
| sf_cold_highv | 135.6 mV | `sat_up_pair` | yes |
| ss_cold | 174.8 mV | `sat_up_pair` |  |
| fs_hot | 211.6 mV | `sat_up_load` |  |
| fs_hot_highv | 212 mV | `sat_up_load` |  |
| ss_cold_highv | 226.3 mV | `sat_up_pair` |  |
| sf_hot | 230.5 mV | `sat_up_pair` |  |
| ff_hot_lowv | 272.5 mV | `sat_up_load` |  |
| ff_hot | 272.8 mV | `sat_up_load` |  |
| sf_hot_highv | 284.1 mV | `sat_up_pair` |  |
| ss_hot_rclow | 313 mV | `sat_up_pair` |  |
| ff_cold_lowv | 331.9 mV | `sat_up_pair` |  |
| ss_hot_highv | 333.1 mV | `sat_dn_pair` |  |
| tt | 365.9 mV | `sat_up_pair` |  |
| ff_cold_rchigh | 383.4 mV | `sat_up_pair` |  |
| fs_cold | 428 mV | `sat_up_pair` |  |
| fs_cold_highv | 447 mV | `sat_up_load` |  |

## sf_cold

| Output | Figure | Nominal (%) | Mean (%) | Sigma (%) | 3 sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) | Least (%) | Greatest (%) |
|---|---|---|---|---|---|---|---|---|---|
| iout_up | `dev_up_pct` | +0.0048813 | -0.0495 | 0.251 | 0.753 | -0.8025 | +0.7035 | -0.56039 | +0.53433 |
| iout_dn | `dev_dn_pct` | -0.00035691 | -0.0554 | 0.184 | 0.552 | -0.6074 | +0.4966 | -0.42707 | +0.39885 |
| iout_5u | `dev_5u_pct` | -0.00035828 | -0.0553 | 0.254 | 0.762 | -0.8173 | +0.7067 | -0.65078 | +0.48061 |
| iout_2u5 | `dev_2u5_pct` | -0.00035937 | +0.0402 | 0.323 | 0.969 | -0.9288 | +1.0092 | -0.50031 | +0.80263 |

    row mismatch_up, met on the schematic: 0.7044395 % (at most 1.5) at sf_cold, 3sigma of 50 samples; 2 values from -0.8035 to 0.70444

## sf_cold_highv

| Output | Figure | Nominal (%) | Mean (%) | Sigma (%) | 3 sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) | Least (%) | Greatest (%) |
|---|---|---|---|---|---|---|---|---|---|
| iout_up | `dev_up_pct` | +0.0024119 | -0.0522 | 0.251 | 0.753 | -0.8052 | +0.7008 | -0.56104 | +0.53071 |
| iout_dn | `dev_dn_pct` | -0.00016269 | -0.0551 | 0.184 | 0.552 | -0.6071 | +0.4969 | -0.42656 | +0.3987 |
| iout_5u | `dev_5u_pct` | -0.00016467 | -0.0551 | 0.253 | 0.759 | -0.8141 | +0.7039 | -0.65001 | +0.48041 |
| iout_2u5 | `dev_2u5_pct` | -0.00016624 | +0.0404 | 0.322 | 0.966 | -0.9256 | +1.0064 | -0.49964 | +0.80199 |

    row mismatch_up, met on the schematic: 0.7011512 % (at most 1.5) at sf_cold_highv, 3sigma of 50 samples; 2 values from -0.80551 to 0.70115
