# Corners and crossings

| Run | |
|---|---|
| Written by | `make corners` |
| Command | `signoff run signoff/corners.toml -j 2` |
| Date | 2026-12-25 |
| Source | schematic, with up_core from its extracted layout |

Every row of the specification is run at the three sign-off corners and at the five crossings that its ranges allow. The crossings are the kit's `sf` and `fs` at -40 C and 1.62 V, `ff` at 85 C and 1.62 V, and the passives against the transistors.

The run ended in SIGNOFF PASS. A row that misses at a crossing is mended, or listed in signoff/pending under `corners:spec:ROW`.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |
| sf_cold | sf | 1.62 | -40 | typical |
| fs_cold | fs | 1.62 | -40 | typical |
| ff_hot_lowv | ff | 1.62 | 85 | typical |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ff_cold_rchigh | ff | 1.98 | -40 | high |

## Checks

| Check | Status | Failed items |
|---|---|---|
| lock | pass | 0 |
| logic | n/a | 0 |
| liberty | n/a | 0 |
| arcs | n/a | 0 |
| reference | n/a | 0 |
| spec | pass | 0 |
| rebuilt | n/a | 0 |
| goals | n/a | 0 |
| faults | pass | 0 |

## Misses

- stretch row open_dn_5u, missed on the schematic: 1.76221 % (at most 0.1) at sf_cold; 8 values from 1.1478 to 1.7622, 8 outside (gates nothing)
- stretch row open_dn_2u5, missed on the schematic: 1.76221 % (at most 0.1) at sf_cold; 8 values from 1.1478 to 1.7622, 8 outside (gates nothing)

## Planted faults

- dn_loop_swapped_inputs, pass: caught by spec:error_dn: 100 % (at most 0.1) at fs_cold; 8 values from 0.00025806 to 100, 7 outside
- up_feed_sense_on_cascode_drain, pass: caught by spec:error_up: 99.9999 % (at most 0.1) at ss_cold; 8 values from 99.751 to 100, 8 outside
- up_feed_sense_on_cascode_drain_model, pass: caught by spec:model_agreement: 94.18873 pp (at most 0.05) at tt

## Figures by corner

| Row | Limit | Unit | tt | ss_cold | ff_hot | sf_cold | fs_cold | ff_hot_lowv | ss_hot_rclow | ff_cold_rchigh | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_typ | at least 4 | outputs | 4 |  |  |  |  |  |  |  | pass |
| function | at least 4 | outputs | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | pass |
| error_up | at most 0.1 | % | 0.0051746 | 0.0026969 | 0.0027478 | 0.0042167 | 0.01039 | 0.0091707 | 0.0075898 | 0.00041483 | pass |
| error_dn | at most 0.1 | % | 0.00073277 | 0.00022382 | 0.0033219 | 0.00026944 | 0.002603 | 0.014436 | 1.1269e-05 | 5.6349e-05 | pass |
| error_5u | at most 0.1 | % | 0.00073825 | 0.00022205 | 0.0033493 | 0.00027083 | 0.0026004 | 0.014454 | 2.6993e-06 | 5.9387e-05 | pass |
| error_2u5 | at most 0.1 | % | 0.00073782 | 0.00022106 | 0.0033332 | 0.00027191 | 0.0026008 | 0.014444 | 4.4277e-07 | 5.9111e-05 | pass |
| error_up_stretch | at most 0.05 | % | 0.0051746 | 0.0026969 | 0.0027478 | 0.0042167 | 0.01039 | 0.0091707 | 0.0075898 | 0.00041483 | stretch |
| error_dn_stretch | at most 0.05 | % | 0.00073277 | 0.00022382 | 0.0033219 | 0.00026944 | 0.002603 | 0.014436 | 1.1269e-05 | 5.6349e-05 | stretch |
| error_5u_stretch | at most 0.05 | % | 0.00073825 | 0.00022205 | 0.0033493 | 0.00027083 | 0.0026004 | 0.014454 | 2.6993e-06 | 5.9387e-05 | stretch |
| error_2u5_stretch | at most 0.05 | % | 0.00073782 | 0.00022106 | 0.0033332 | 0.00027191 | 0.0026008 | 0.014444 | 4.4277e-07 | 5.9111e-05 | stretch |
| supply_up (temp=-40) | at most 0.2 | % | 0.00095546 | 0.00071395 | 0.0012411 | 0.0023729 | 0.00611 | 0.0012411 | 0.00071395 | 0.0012411 | pass |
| supply_up (temp=85) | at most 0.2 | % | 0.0039218 | 0.0028905 | 0.0064232 | 0.0015007 | 0.059171 | 0.0064232 | 0.0028905 | 0.0064232 | pass |
| supply_dn (temp=-40) | at most 0.2 | % | 7.7847e-05 | 7.5265e-05 | 0.00014705 | 0.00010677 | 0.0012977 | 0.00014705 | 7.5265e-05 | 0.00014705 | pass |
| supply_dn (temp=85) | at most 0.2 | % | 0.0034889 | 0.0012625 | 0.011115 | 0.0005511 | 0.028436 | 0.011115 | 0.0012625 | 0.011115 | pass |
| supply_5u (temp=-40) | at most 0.2 | % | 7.6976e-05 | 7.4436e-05 | 0.00014612 | 0.00010616 | 0.001299 | 0.00014612 | 7.4436e-05 | 0.00014612 | pass |
| supply_5u (temp=85) | at most 0.2 | % | 0.003481 | 0.0012554 | 0.011106 | 0.00054574 | 0.028424 | 0.011106 | 0.0012554 | 0.011106 | pass |
| supply_2u5 (temp=-40) | at most 0.2 | % | 7.6774e-05 | 7.3962e-05 | 0.0001462 | 0.00010567 | 0.0012988 | 0.0001462 | 7.3962e-05 | 0.0001462 | pass |
| supply_2u5 (temp=85) | at most 0.2 | % | 0.0034843 | 0.0012573 | 0.011111 | 0.00054742 | 0.02843 | 0.011111 | 0.0012573 | 0.011111 | pass |
| mismatch_up (3sigma of 50 samples) | at most 1.5 | % |  | -0.99517 / 0.97796 |  |  |  |  |  |  | pass |
| phase_margin_up | at least 50 | deg | 64.91 | 66.53 | 64.96 | 66.04 | 63.87 | 66.05 | 64.57 | 65.22 | pass |
| phase_margin_feed | at least 50 | deg | 64.9 | 66.48 | 63.72 | 65.96 | 65.65 | 66.1 | 63.34 | 66.5 | pass |
| phase_margin_dn | at least 50 | deg | 84.97 | 82.96 | 89.83 | 83.43 | 84.56 | 92.77 | 87.93 | 83.42 | pass |
| wake_pd | at most 3 | us | 2.1129 | 2.0429 | 2.0919 | 1.9781 | 2.073 | 2.155 | 2.2581 | 1.9604 | pass |
| wake_ramp | at most 3 | us | 0.7084 | 0.7998 | 0.8341 | 0.72 | 0.8696 | 0.9187 | 1.0438 | 0.6309 | pass |
| sleep_current | at most 0.5 | uA |  |  | 0.20737 |  |  |  |  |  | pass |
| active_current | at most 120 | uA | 37.764 |  |  |  |  |  |  |  | pass |
| noise_up | at most 5 | pA/rtHz | 2.5235 | 2.4484 | 2.6007 | 2.469 | 2.4094 | 2.6 | 2.6086 | 2.4396 | stretch |
| model_agreement | at most 0.05 | pp | 0.00010206 |  |  |  |  |  |  |  | pass |
| compliance_up | at most 0.1 | % | 0.00517 | 0.00836 | 0.01013 | 0.02138 | 0.01038 | 0.00915 | 0.00758 | 0.00825 | pass |
| compliance_dn | at most 0.1 | % | 0.00073 | 0.00052 | 0.0033 | 0.00027 | 0.00421 | 0.01441 | 0.00121 | 0.00025 | pass |
| compliance_5u | at most 0.1 | % | 0.05684 | 0.05091 | 0.07785 | 0.04589 | 0.04935 | 0.08553 | 0.0853 | 0.04379 | pass |
| compliance_2u5 | at most 0.1 | % | 0.05684 | 0.05091 | 0.07785 | 0.04589 | 0.04935 | 0.08553 | 0.0853 | 0.04379 | pass |
| compliance_point_up | at least 0.445, at most 0.455 | V | 0.44972 | 0.44981 | 0.44962 | 0.44979 | 0.44981 | 0.44974 | 0.44975 | 0.44971 | pass |
| compliance_point_dn | at least 0.445, at most 0.455 | V | 0.44949 | 0.44967 | 0.4493 | 0.44966 | 0.44963 | 0.44953 | 0.44956 | 0.44946 | pass |
| compliance_point_5u | at least 0.445, at most 0.455 | V | 0.44947 | 0.44966 | 0.44927 | 0.44965 | 0.44961 | 0.4495 | 0.44954 | 0.44944 | pass |
| compliance_point_2u5 | at least 0.445, at most 0.455 | V | 0.44947 | 0.44965 | 0.44929 | 0.44964 | 0.44961 | 0.44952 | 0.44954 | 0.44944 | pass |
| open_dn_5u | at most 0.1 | % | 1.4886 | 1.6464 | 1.4288 | 1.7622 | 1.1478 | 1.3097 | 1.706 | 1.432 | stretch |
| open_dn_2u5 | at most 0.1 | % | 1.4886 | 1.6464 | 1.4288 | 1.7622 | 1.1478 | 1.3097 | 1.706 | 1.432 | stretch |
