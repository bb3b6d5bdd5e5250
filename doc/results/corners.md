# Corner grid

| Run | |
|---|---|
| Written by | `make corners` |
| Command | `signoff run signoff/corners.toml` |
| Date | 2026-12-25 |
| Source | schematic, with up_core from its extracted layout |

Every row of the specification is run at the three sign-off corners and at the 14 corners of the grid. The grid holds every combination of the kit's `ss`, `ff`, `sf` and `fs` with -40 C and 85 C and with 1.62 V and 1.98 V that is not already a sign-off corner, and `ss_hot_rclow` and `ff_cold_rchigh` set the resistors and capacitors against their transistors.

The run ended in SIGNOFF OPEN. A row that misses at a grid corner is mended, or listed in signoff/pending under `corners:spec:ROW`.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |
| ss_cold_highv | ss | 1.98 | -40 | typical |
| ss_hot_rclow | ss | 1.62 | 85 | low |
| ss_hot_highv | ss | 1.98 | 85 | typical |
| ff_cold_lowv | ff | 1.62 | -40 | typical |
| ff_cold_rchigh | ff | 1.98 | -40 | high |
| ff_hot_lowv | ff | 1.62 | 85 | typical |
| sf_cold | sf | 1.62 | -40 | typical |
| sf_cold_highv | sf | 1.98 | -40 | typical |
| sf_hot | sf | 1.62 | 85 | typical |
| sf_hot_highv | sf | 1.98 | 85 | typical |
| fs_cold | fs | 1.62 | -40 | typical |
| fs_cold_highv | fs | 1.98 | -40 | typical |
| fs_hot | fs | 1.62 | 85 | typical |
| fs_hot_highv | fs | 1.98 | 85 | typical |

## Checks

| Check | Status | Failed items |
|---|---|---|
| lock | pass | 0 |
| logic | n/a | 0 |
| liberty | n/a | 0 |
| arcs | n/a | 0 |
| reference | n/a | 0 |
| spec | open | 13 |
| rebuilt | n/a | 0 |
| goals | n/a | 0 |
| faults | pass | 0 |

## Misses

- spec flow_violations: there is no [[bench]] named flow yet
- spec setup_slack_slow: there is no [[bench]] named flow yet
- spec setup_slack_fast: there is no [[bench]] named flow yet
- spec hold_slack_slow: there is no [[bench]] named flow yet
- spec hold_slack_fast: there is no [[bench]] named flow yet
- spec dnl_trim: 0.226831 LSB (at most 0.1) at ff_hot_lowv; 17 values from 0.11564 to 0.22683, 17 outside
- spec inl_trim: 0.226782 LSB (at most 0.1) at ff_hot_lowv; 17 values from 0.11554 to 0.22678, 17 outside
- spec half_trim: 0.122913 LSB (at most 0.05) at ff_hot_lowv; 17 values from 0.061907 to 0.12291, 17 outside
- spec quarter_trim: 0.103903 LSB (at most 0.05) at ff_hot_lowv; 17 values from 0.053684 to 0.1039, 17 outside
- spec compliance_trim: 0.64764 % (at most 0.1) at ff_hot_lowv; 17 values from 0.3292 to 0.64764, 17 outside
- spec kick_trim_dn: 0.13763 % (at most 0.1) at ss_cold_highv; 17 values from 0.0364 to 0.13763, 13 outside
- spec kick_trim_5u: 0.11124 % (at most 0.1) at ss_cold_highv; 17 values from 0.03126 to 0.11124, 7 outside
- spec trim_sequence: 2 checks (at most 0) at tt; 17 values from 2 to 2, 17 outside
- stretch row open_dn_5u, missed on the schematic: 2.09914 % (at most 0.1) at sf_cold_highv; 17 values from 1.6878 to 2.0991, 17 outside (gates nothing)
- stretch row open_dn_2u5, missed on the schematic: 2.09914 % (at most 0.1) at sf_cold_highv; 17 values from 1.6878 to 2.0991, 17 outside (gates nothing)

## Planted faults

- trim_ctrl_decoder_off_by_one, pass: caught by spec:logic_bench: 641 failures (at most 0) at tt
- up_feed_unit_wide, pass: caught by spec:error_up: 1.43977 % (at most 0.1) at ss_cold_highv; 17 values from 1.3551 to 1.4398, 17 outside
- dn_loop_swapped_inputs, pass: caught by spec:error_dn: 100 % (at most 0.1) at ss_cold; 17 values from 1.0993 to 100, 17 outside
- up_feed_sense_on_cascode_drain, pass: caught by spec:error_up: 99.9999 % (at most 0.1) at ss_cold; 17 values from 99.713 to 100, 17 outside
- trim_segment_cascode_on_vgn, pass: caught by spec:error_trim: 0.15286 % (at most 0.1) at sf_hot; 17 values from 0.032267 to 0.15286, 8 outside
- model_feed_gds_sign, pass: caught by spec:model_tracking: 34.23492 of bound (at most 1) at ff_hot; 3 values from 18.639 to 34.235, 3 outside

## Figures by corner

| Row | Limit | Unit | tt | ss_cold | ff_hot | ss_cold_highv | ss_hot_rclow | ss_hot_highv | ff_cold_lowv | ff_cold_rchigh | ff_hot_lowv | sf_cold | sf_cold_highv | sf_hot | sf_hot_highv | fs_cold | fs_cold_highv | fs_hot | fs_hot_highv | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| function_typ | at least 4 | outputs | 4 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| function | at least 4 | outputs | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | pass |
| error_up | at most 0.1 | % | 0.0036164 | 0.0015075 | 1.9638e-05 | 0.0011476 | 0.0046171 | 0.0035711 | 0.00087262 | 0.0013085 | 0.00071939 | 0.0048812 | 0.002412 | 0.0017854 | 0.00074998 | 0.001483 | 0.00095378 | 0.005051 | 0.0041559 | pass |
| error_dn | at most 0.1 | % | 0.00046622 | 5.7334e-05 | 0.0012151 | 0.00023329 | 0.001428 | 0.0016555 | 0.00022296 | 7.74e-05 | 0.0010403 | 0.0003569 | 0.00016268 | 0.00093011 | 0.0011292 | 0.00019589 | 0.00033623 | 0.0015833 | 0.0017936 | pass |
| error_5u | at most 0.1 | % | 0.00047172 | 5.5569e-05 | 0.0011874 | 0.00023069 | 0.0014139 | 0.0016348 | 0.00022506 | 8.0439e-05 | 0.0010213 | 0.00035829 | 0.00016467 | 0.00091829 | 0.001112 | 0.00019322 | 0.00033232 | 0.0015624 | 0.0017626 | pass |
| error_2u5 | at most 0.1 | % | 0.00047127 | 5.4565e-05 | 0.0012036 | 0.00022921 | 0.0014171 | 0.0016395 | 0.00022487 | 8.0159e-05 | 0.0010324 | 0.00035938 | 0.00016624 | 0.00092201 | 0.0011174 | 0.00019364 | 0.00033294 | 0.0015727 | 0.0017779 | pass |
| error_trim | at most 0.1 | % | 0.0011061 | 0.00094142 | 0.00081736 | 0.0011768 | 0.0019294 | 0.0023506 | 0.00040285 | 0.00059391 | 0.00049925 | 0.00026936 | 0.00052108 | 0.00037964 | 0.00071789 | 0.0010897 | 0.0012809 | 0.0023859 | 0.0028251 | pass |
| error_up_stretch | at most 0.05 | % | 0.0036164 | 0.0015075 | 1.9638e-05 | 0.0011476 | 0.0046171 | 0.0035711 | 0.00087262 | 0.0013085 | 0.00071939 | 0.0048812 | 0.002412 | 0.0017854 | 0.00074998 | 0.001483 | 0.00095378 | 0.005051 | 0.0041559 | stretch |
| error_dn_stretch | at most 0.05 | % | 0.00046622 | 5.7334e-05 | 0.0012151 | 0.00023329 | 0.001428 | 0.0016555 | 0.00022296 | 7.74e-05 | 0.0010403 | 0.0003569 | 0.00016268 | 0.00093011 | 0.0011292 | 0.00019589 | 0.00033623 | 0.0015833 | 0.0017936 | stretch |
| error_5u_stretch | at most 0.05 | % | 0.00047172 | 5.5569e-05 | 0.0011874 | 0.00023069 | 0.0014139 | 0.0016348 | 0.00022506 | 8.0439e-05 | 0.0010213 | 0.00035829 | 0.00016467 | 0.00091829 | 0.001112 | 0.00019322 | 0.00033232 | 0.0015624 | 0.0017626 | stretch |
| error_2u5_stretch | at most 0.05 | % | 0.00047127 | 5.4565e-05 | 0.0012036 | 0.00022921 | 0.0014171 | 0.0016395 | 0.00022487 | 8.0159e-05 | 0.0010324 | 0.00035938 | 0.00016624 | 0.00092201 | 0.0011174 | 0.00019364 | 0.00033294 | 0.0015727 | 0.0017779 | stretch |
| error_trim_stretch | at most 0.05 | % | 0.0011061 | 0.00094142 | 0.00081736 | 0.0011768 | 0.0019294 | 0.0023506 | 0.00040285 | 0.00059391 | 0.00049925 | 0.00026936 | 0.00052108 | 0.00037964 | 0.00071789 | 0.0010897 | 0.0012809 | 0.0023859 | 0.0028251 | stretch |
| supply_up (temp=-40) | at most 0.2 | % | 0.00041827 | 0.0003599 | 0.00043582 | 0.00035986 | 0.00035993 | 0.00035986 | 0.00043581 | 0.00043581 | 0.00043581 | 0.0024691 | 0.0024691 | 0.0024691 | 0.0024691 | 0.0005292 | 0.0005292 | 0.0005292 | 0.0005292 | pass |
| supply_up (temp=85) | at most 0.2 | % | 0.0008478 | 0.001046 | 0.00073898 | 0.0010461 | 0.001046 | 0.0010461 | 0.00073902 | 0.00073899 | 0.00073902 | 0.0010355 | 0.0010355 | 0.0010355 | 0.0010355 | 0.00089521 | 0.00089521 | 0.00089521 | 0.00089521 | pass |
| supply_dn (temp=-40) | at most 0.2 | % | 0.00015912 | 0.00017595 | 0.00014557 | 0.00017596 | 0.00017595 | 0.00017596 | 0.00014556 | 0.00014558 | 0.00014556 | 0.00019422 | 0.00019422 | 0.00019422 | 0.00019422 | 0.00014035 | 0.00014035 | 0.00014035 | 0.00014035 | pass |
| supply_dn (temp=85) | at most 0.2 | % | 0.00019897 | 0.00022755 | 0.0001748 | 0.00022756 | 0.00022754 | 0.00022756 | 0.0001748 | 0.00017479 | 0.0001748 | 0.00019908 | 0.00019908 | 0.00019908 | 0.00019908 | 0.00021029 | 0.00021029 | 0.00021029 | 0.00021029 | pass |
| supply_5u (temp=-40) | at most 0.2 | % | 0.00015822 | 0.00017512 | 0.00014464 | 0.00017513 | 0.00017512 | 0.00017513 | 0.00014462 | 0.00014463 | 0.00014462 | 0.00019362 | 0.00019362 | 0.00019362 | 0.00019362 | 0.00013909 | 0.00013909 | 0.00013909 | 0.00013909 | pass |
| supply_5u (temp=85) | at most 0.2 | % | 0.00019132 | 0.00022086 | 0.00016607 | 0.00022087 | 0.00022086 | 0.00022087 | 0.00016608 | 0.00016608 | 0.00016608 | 0.00019375 | 0.00019375 | 0.00019375 | 0.00019375 | 0.0002002 | 0.0002002 | 0.0002002 | 0.0002002 | pass |
| supply_2u5 (temp=-40) | at most 0.2 | % | 0.00015804 | 0.00017465 | 0.00014472 | 0.00017465 | 0.00017465 | 0.00017465 | 0.00014472 | 0.00014472 | 0.00014472 | 0.00019314 | 0.00019314 | 0.00019314 | 0.00019314 | 0.0001393 | 0.0001393 | 0.0001393 | 0.0001393 | pass |
| supply_2u5 (temp=85) | at most 0.2 | % | 0.00019449 | 0.00022237 | 0.00017118 | 0.00022238 | 0.00022239 | 0.00022238 | 0.00017119 | 0.00017118 | 0.00017119 | 0.00019539 | 0.00019539 | 0.00019539 | 0.00019539 | 0.0002052 | 0.0002052 | 0.0002052 | 0.0002052 | pass |
| supply_trim (temp=-40) | at most 0.2 | % | 0.00021077 | 0.00023534 | 0.00019105 | 0.00023534 | 0.00023534 | 0.00023534 | 0.00019105 | 0.00019106 | 0.00019105 | 0.00025172 | 0.00025172 | 0.00025172 | 0.00025172 | 0.00019114 | 0.00019114 | 0.00019114 | 0.00019114 | pass |
| supply_trim (temp=85) | at most 0.2 | % | 0.00036462 | 0.00042122 | 0.00031811 | 0.00042122 | 0.00042122 | 0.00042122 | 0.00031811 | 0.00031811 | 0.00031811 | 0.00033825 | 0.00033825 | 0.00033825 | 0.00033825 | 0.00043921 | 0.00043921 | 0.00043921 | 0.00043921 | pass |
| mismatch_up (3sigma of 50 samples) | at most 1.5 | % |  | -0.78085 / 0.67311 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| phase_margin_up | at least 50 | deg | 64.9 | 66.53 | 64.95 | 65.3 | 64.56 | 65.53 | 64.29 | 65.22 | 66.05 | 66.04 | 65.73 | 65.84 | 65.75 | 63.87 | 63.79 | 66.2 | 66.1 | pass |
| phase_margin_feed | at least 50 | deg | 64.63 | 64.45 | 63.77 | 62.69 | 63.18 | 64.02 | 64.13 | 64.69 | 65.13 | 64.51 | 63.71 | 65.36 | 65.01 | 63.01 | 62.55 | 64.11 | 63.87 | pass |
| phase_margin_dn | at least 50 | deg | 85.48 | 82.42 | 90.85 | 82.24 | 89.24 | 89.3 | 83.14 | 83.06 | 90.75 | 83.08 | 82.9 | 90.2 | 90.28 | 82.47 | 82.37 | 89.78 | 89.85 | pass |
| phase_margin_trim | at least 50 | deg | 73.16 | 68.9 | 80.08 | 67.96 | 78.11 | 78.17 | 69.55 | 69.5 | 81.11 | 69.5 | 68.91 | 81.25 | 80.83 | 68.58 | 68.17 | 78.82 | 78.25 | pass |
| wake_pd | at most 3 | us | 2.636 | 2.4349 | 2.7571 | 2.3846 | 2.8369 | 2.8333 | 2.3947 | 2.3989 | 2.8027 | 2.3774 | 2.3571 | 2.8471 | 2.8293 | 2.4489 | 2.4232 | 2.8509 | 2.826 | pass |
| wake_ramp | at most 3 | us | 1.2396 | 1.8623 | 1.011 | 0.7353 | 2.1142 | 1.0332 | 1.762 | 0.7722 | 1.9142 | 1.7818 | 0.7086 | 2.0696 | 0.9982 | 1.8346 | 0.8041 | 1.9497 | 1.0556 | pass |
| sleep_current | at most 0.5 | uA |  |  | 0.20952 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| active_current | at most 120 | uA | 69.236 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| noise_up | at most 5 | pA/rtHz | 2.5077 | 2.4375 | 2.58 | 2.4394 | 2.5858 | 2.5866 | 2.4282 | 2.4292 | 2.5782 | 2.4592 | 2.4611 | 2.6107 | 2.612 | 2.3985 | 2.3999 | 2.5469 | 2.5483 | stretch |
| model_agreement | at most 0.05 | pp | 4.7332e-05 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| logic_bench | at most 0 | failures | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| logic_reset | at most 0 | outputs | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| compliance_up | at most 0.1 | % | 0.00524 | 0.00955 | 0.0129 | 0.00878 | 0.00628 | 0.00703 | 0.00881 | 0.00914 | 0.01216 | 0.02205 | 0.01446 | 0.0096 | 0.00985 | 0.00663 | 0.00713 | 0.01193 | 0.01291 | pass |
| compliance_dn | at most 0.1 | % | 0.00047 | 0.00029 | 0.0017 | 0.00047 | 0.00197 | 0.0022 | 0.00022 | 0.00013 | 0.00153 | 0.00036 | 0.00016 | 0.00139 | 0.00159 | 0.00044 | 0.00058 | 0.00217 | 0.00238 | pass |
| compliance_5u | at most 0.1 | % | 0.05679 | 0.05115 | 0.07547 | 0.05098 | 0.08484 | 0.08523 | 0.04406 | 0.04392 | 0.07511 | 0.04602 | 0.04582 | 0.0776 | 0.07781 | 0.04887 | 0.04874 | 0.08214 | 0.08251 | pass |
| compliance_2u5 | at most 0.1 | % | 0.05679 | 0.05115 | 0.07547 | 0.05098 | 0.08484 | 0.08523 | 0.04406 | 0.04392 | 0.07511 | 0.04602 | 0.04582 | 0.0776 | 0.07781 | 0.04887 | 0.04874 | 0.08214 | 0.08251 | pass |
| compliance_point_up | at least 0.445, at most 0.455 | V | 0.44972 | 0.44981 | 0.44962 | 0.44971 | 0.44975 | 0.44963 | 0.4498 | 0.44971 | 0.44973 | 0.44979 | 0.4497 | 0.44973 | 0.44961 | 0.44981 | 0.44972 | 0.44975 | 0.44964 | pass |
| compliance_point_dn | at least 0.445, at most 0.455 | V | 0.44949 | 0.44967 | 0.44929 | 0.44952 | 0.44955 | 0.44935 | 0.44963 | 0.44946 | 0.44951 | 0.44966 | 0.44951 | 0.44954 | 0.44934 | 0.44963 | 0.44946 | 0.44952 | 0.4493 | pass |
| compliance_point_5u | at least 0.445, at most 0.455 | V | 0.44947 | 0.44966 | 0.44926 | 0.4495 | 0.44954 | 0.44933 | 0.44961 | 0.44944 | 0.44949 | 0.44965 | 0.44949 | 0.44953 | 0.44932 | 0.44961 | 0.44943 | 0.44949 | 0.44926 | pass |
| compliance_point_2u5 | at least 0.445, at most 0.455 | V | 0.44947 | 0.44965 | 0.44928 | 0.44948 | 0.44954 | 0.44933 | 0.44961 | 0.44944 | 0.4495 | 0.44964 | 0.44948 | 0.44953 | 0.44933 | 0.44961 | 0.44943 | 0.4495 | 0.44928 | pass |
| sat_up_pair | at least 50 | mV | 365.94 | 174.77 | 531.95 | 226.31 | 313 | 367.13 | 331.88 | 383.42 | 477.82 | 84.68 | 135.58 | 230.47 | 284.1 | 428 | 480.21 | 562.61 | 617.25 | pass |
| sat_up_load | at least 50 | mV | 470.9 | 681.44 | 272.78 | 681.25 | 442.03 | 442.34 | 498.06 | 497.83 | 272.47 | 730.22 | 729.96 | 497.53 | 497.83 | 447.28 | 447.02 | 211.6 | 211.96 | pass |
| sat_feed_pair | at least 50 | mV | 466.27 | 532.82 | 415.38 | 539 | 384.87 | 390.88 | 556.85 | 562.66 | 409.66 | 618.17 | 624.93 | 470.87 | 477.18 | 471.26 | 476.7 | 323.67 | 329.17 | pass |
| sat_feed_load | at least 50 | mV | 537.25 | 612.38 | 473.33 | 613.05 | 503.16 | 503.47 | 582.21 | 582.84 | 473.05 | 569.96 | 570.79 | 461 | 461.33 | 624.56 | 625.09 | 515.23 | 515.5 | pass |
| sat_dn_pair | at least 50 | mV | 423.72 | 514.75 | 345.39 | 512.87 | 332.34 | 333.08 | 528.5 | 529.61 | 344.7 | 590.15 | 591.64 | 406.75 | 407.58 | 450.7 | 449.22 | 270.41 | 271.05 | pass |
| sat_dn_load | at least 50 | mV | 561.17 | 636.34 | 495.16 | 634.14 | 527.52 | 527.94 | 605.01 | 605.8 | 494.77 | 592.5 | 593.54 | 482.61 | 483.06 | 646.44 | 644.74 | 539.69 | 540.06 | pass |
| loop_gain_up | at least 26 | dB | 44.61 | 42.49 | 42.51 | 43.77 | 43.93 | 44.27 | 44.89 | 45.05 | 42.48 | 36.69 | 40.99 | 42.79 | 43.66 | 45.17 | 45.23 | 41.16 | 41.14 | pass |
| loop_gain_feed | at least 26 | dB | 44.91 | 46.03 | 44.24 | 46.14 | 44.1 | 44.19 | 45.97 | 46.07 | 44.17 | 46.28 | 46.41 | 44.71 | 44.79 | 45.64 | 45.73 | 43.36 | 43.45 | pass |
| loop_gain_dn | at least 26 | dB | 45.57 | 47.31 | 43.96 | 47.36 | 44.1 | 44.11 | 47.09 | 47.14 | 43.95 | 47.55 | 47.62 | 44.77 | 44.78 | 46.76 | 46.8 | 42.99 | 43 | pass |
| leak_up | at most 10 | nA | 0.03384 | 0.025096 | 0.04375 | 0.024956 | 0.044054 | 0.044491 | 0.023612 | 0.023534 | 0.048663 | 0.025887 | 0.025806 | 0.042398 | 0.042734 | 0.024165 | 0.02419 | 0.048299 | 0.04362 | pass |
| leak_dn | at most 10 | nA | 0.28386 | 0.20236 | 2.7398 | 0.20239 | 1.2732 | 1.2734 | 0.17815 | 0.17783 | 2.7402 | 0.16127 | 0.16166 | 3.4353 | 3.4352 | 0.22082 | 0.22068 | 0.88807 | 0.88789 | pass |
| leak_5u | at most 10 | nA | 0.14557 | 0.10363 | 1.3878 | 0.10365 | 0.65079 | 0.65089 | 0.091286 | 0.09113 | 1.3881 | 0.082417 | 0.08262 | 1.7391 | 1.7391 | 0.11326 | 0.1132 | 0.44487 | 0.44477 | pass |
| leak_2u5 | at most 10 | nA | 0.079834 | 0.057302 | 0.70295 | 0.057324 | 0.33737 | 0.33743 | 0.049708 | 0.049629 | 0.70315 | 0.045745 | 0.045862 | 0.88379 | 0.88377 | 0.061295 | 0.061271 | 0.22487 | 0.22481 | pass |
| open_dn_5u | at most 0.1 | % | 1.7704 | 2.0161 | 1.6895 | 2.0185 | 1.8674 | 1.8693 | 1.9346 | 1.9368 | 1.6878 | 2.0961 | 2.0991 | 1.8378 | 1.8396 | 1.8485 | 1.8504 | 1.7014 | 1.7033 | stretch |
| open_dn_2u5 | at most 0.1 | % | 1.7704 | 2.0161 | 1.6895 | 2.0185 | 1.8674 | 1.8693 | 1.9346 | 1.9368 | 1.6878 | 2.0961 | 2.0991 | 1.8378 | 1.8396 | 1.8485 | 1.8504 | 1.7014 | 1.7033 | stretch |
| model_tracking | at most 1 | of bound | 0.11875 | 0.32931 | 0.21267 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| dnl_trim | at most 0.1 | LSB | 0.17303 | 0.11575 | 0.22663 | 0.11564 | 0.21983 | 0.21961 | 0.12025 | 0.12014 | 0.22683 | 0.11961 | 0.1195 | 0.22559 | 0.22539 | 0.11643 | 0.11632 | 0.22114 | 0.22093 | fail |
| inl_trim | at most 0.1 | LSB | 0.17294 | 0.11567 | 0.22656 | 0.11554 | 0.21966 | 0.21942 | 0.12021 | 0.12009 | 0.22678 | 0.11958 | 0.11945 | 0.22556 | 0.22533 | 0.11634 | 0.11621 | 0.22094 | 0.2207 | fail |
| half_trim | at most 0.05 | LSB | 0.092813 | 0.061983 | 0.12278 | 0.061907 | 0.11869 | 0.11855 | 0.064646 | 0.064573 | 0.12291 | 0.064255 | 0.06418 | 0.12215 | 0.12201 | 0.062394 | 0.062319 | 0.1195 | 0.11935 | fail |
| quarter_trim | at most 0.05 | LSB | 0.080173 | 0.053731 | 0.10383 | 0.053684 | 0.10106 | 0.10097 | 0.055588 | 0.055544 | 0.1039 | 0.055343 | 0.055299 | 0.10344 | 0.10336 | 0.053993 | 0.053948 | 0.10156 | 0.10147 | fail |
| monotonic_trim | at most 0 | codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |
| mismatch_dnl_trim (3sigma of 50 samples) | at most 0.5 | LSB |  | 0.10728 / 0.14987 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_inl_trim (3sigma of 50 samples) | at most 1 | LSB |  | 0.034157 / 0.26292 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 1) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 2) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 3) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 4) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 5) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 6) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 7) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 8) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 9) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 10) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 11) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 12) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 13) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 14) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 15) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 16) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 17) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 18) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 19) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 20) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 21) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 22) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 23) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 24) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 25) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 26) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 27) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 28) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 29) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 30) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 31) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 32) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 33) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 34) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 35) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 36) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 37) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 38) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 39) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 40) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 41) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 42) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 43) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 44) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 45) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 46) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 47) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 48) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 49) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| mismatch_monotonic_trim (sample 50) | at most 0 | codes |  | 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | pass |
| compliance_trim | at most 0.1 | % | 0.49325 | 0.32977 | 0.64675 | 0.3292 | 0.62616 | 0.62511 | 0.34317 | 0.34267 | 0.64764 | 0.34148 | 0.34091 | 0.64423 | 0.64331 | 0.33156 | 0.33104 | 0.62944 | 0.62839 | fail |
| compliance_point_trim | at least 0.445, at most 0.455 | V | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | 0.45 | pass |
| sat_trim_pair | at least 50 | mV | 350.26 | 447.96 | 272.43 | 445.01 | 251.48 | 249.42 | 469.09 | 466.37 | 274.3 | 533.27 | 529.62 | 337.47 | 335.28 | 384.26 | 381.94 | 188.35 | 186.58 | pass |
| sat_trim_load | at least 50 | mV | 564.91 | 638.4 | 507.14 | 635.34 | 533.01 | 530.49 | 613.02 | 610.17 | 509.5 | 602.74 | 598.9 | 498.13 | 495.44 | 649.11 | 646.72 | 544.29 | 542.05 | pass |
| loop_gain_trim | at least 26 | dB | 45.23 | 47.36 | 42.59 | 47.42 | 42.61 | 42.72 | 47.22 | 47.27 | 42.48 | 47.74 | 47.8 | 43.61 | 43.71 | 46.74 | 46.78 | 40.86 | 40.99 | pass |
| leak_trim | at most 10 | nA | 0.009129 | 0.005494 | 0.17421 | 0.005428 | 0.07364 | 0.073542 | 0.00546 | 0.005397 | 0.17423 | 0.005538 | 0.005481 | 0.20372 | 0.20346 | 0.00527 | 0.005254 | 0.067164 | 0.067141 | pass |
| settle_trim_up | at most 1 | us | 0.08484 | 0.09762 | 0.07415 | 0.09418 | 0.08854 | 0.08578 | 0.08737 | 0.09219 | 0.07652 | 0.08488 | 0.08512 | 0.064 | 0.0705 | 0.09684 | 0.09979 | 0.09622 | 0.0901 | pass |
| settle_trim_down | at most 1 | us | 0.06976 | 0.14079 | 0.04542 | 0.04192 | 0.05019 | 0.04792 | 0.048 | 0.04053 | 0.05119 | 0.0513 | 0.04171 | 0.05286 | 0.04536 | 0.04794 | 0.04075 | 0.04836 | 0.04236 | pass |
| settle_trim_mid | at most 1 | us | 0.07149 | 0.08253 | 0.05564 | 0.0752 | 0.06119 | 0.05928 | 0.07767 | 0.07193 | 0.05173 | 0.07604 | 0.06741 | 0.05291 | 0.05186 | 0.08206 | 0.0777 | 0.06287 | 0.06765 | pass |
| kick_trim_up | at most 0.1 | % | 0.04852 | 0.05106 | 0.02274 | 0.05161 | 0.06093 | 0.05818 | 0.03901 | 0.03795 | 0.02017 | 0.0415 | 0.04093 | 0.03143 | 0.0344 | 0.04657 | 0.04734 | 0.06497 | 0.0631 | pass |
| kick_trim_dn | at most 0.1 | % | 0.12078 | 0.13639 | 0.03887 | 0.13763 | 0.11867 | 0.11279 | 0.11477 | 0.11047 | 0.0364 | 0.11257 | 0.1108 | 0.06356 | 0.06883 | 0.13625 | 0.13748 | 0.13225 | 0.12866 | fail |
| kick_trim_5u | at most 0.1 | % | 0.09876 | 0.11026 | 0.03332 | 0.11124 | 0.10145 | 0.09628 | 0.09045 | 0.08788 | 0.03126 | 0.091 | 0.08944 | 0.05307 | 0.05721 | 0.10734 | 0.10779 | 0.11118 | 0.10784 | fail |
| kick_trim_2u5 | at most 0.1 | % | 0.07289 | 0.07885 | 0.02674 | 0.07923 | 0.07972 | 0.0753 | 0.06478 | 0.0626 | 0.02513 | 0.06498 | 0.06347 | 0.03951 | 0.04254 | 0.07681 | 0.07705 | 0.08734 | 0.08436 | pass |
| trim_sequence | at most 0 | checks | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | fail |
| flow_violations | at most 0 | violations |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | fail |
| setup_slack_slow | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | fail |
| setup_slack_fast | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | fail |
| hold_slack_slow | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | fail |
| hold_slack_fast | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | fail |
