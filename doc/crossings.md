# Crossings run: the short benches at the crossings of the specification's ranges

Written by `make crossings` (the runner in `crossings/`), 2026-12-23 15:55 UTC, on the project's netlists at git revision ca73370 (no uncommitted change in ip/, benches/, rfmeas/, signoff/, crossings/).
Netlists as signoff reported them: Schematic of lna_bias, lna_decap (no layout, no extraction).
Each crossing is one `signoff sim` of the configuration `build/crossings/lna.crossings.toml` (written by the runner: `signoff/lna.toml` with the corners of `crossings/corners.toml` added), one run of each bench, no mismatch sample (`--samples 0`), `-j 2`; rfmeas runs as each bench's post. `signoff validate` on it: The keys, types and limits are valid. No check was run.

Commands, for each crossing C:

    signoff sim build/crossings/lna.crossings.toml ac noise sp off power enable --corner C --samples 0 -j 2 --out build/crossings/C/main
    signoff sim build/crossings/lna.crossings.toml startup --corner C --samples 0 -j 2 --out build/crossings/C/startup --at tramp=1e-6

Model libraries as the run decks of the first crossing load them (the other crossings differ in the section names only):

    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
    .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
    .include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
    .option seed=1 reltol=1e-4 method=gear

Verdicts are signoff's, on the limits of `signoff/lna.limits.toml` and the project's rows in `signoff/lna.toml`. A row that the specification asks only at other corners (`corners = [...]`) is still judged by `signoff sim --corner`; it is shown, marked as information, and gates no crossing. The 3 GHz gain rows ask mismatch samples, which `--samples 0` leaves out: the nominal run's figure is held here to the row's limit, read from its file. A crossing is FAILED if a run failed, a verdict is missing or a line could not be read; missed if a row asked at every corner missed; met otherwise.

## Summary

| crossing | conditions | status | binding rows missed | failed |
|---|---|---|---|---|
| ss_cold_1v08 | ss MOS, 1.08 V, -40 C, typical passives | **met** | - | - |
| ss_cold_1v32 | ss MOS, 1.32 V, -40 C, typical passives | **met** | - | - |
| ff_hot_1v08 | ff MOS, 1.08 V, 105 C, typical passives | **met** | - | - |
| ff_hot_1v32 | ff MOS, 1.32 V, 105 C, typical passives | **met** | - | - |
| ss_cold_bcs_1v08 | ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs) | **met** | - | - |
| ss_cold_bcs_1v32 | ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs) | **met** | - | - |
| ff_hot_wcs_1v08 | ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs) | **met** | - | - |
| ff_hot_wcs_1v32 | ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs) | **met** | - | - |
| ss_hot_bcs_1v32 | ss MOS, 1.32 V, 105 C, bcs passives (res bcs, cap bcs, hbt bcs) | **met** | - | - |

Worst of each row over the crossings (information rows too):

| row | figure | limit | worst | where | crossings missed | crossings failed | asked |
|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | at most -9 dB | -15.73 | ss_cold_bcs_1v32 | 0 | 0 | every corner |
| s11_stretch | ac.s11_max_db | at most -10 dB | -15.73 | ss_cold_bcs_1v32 | 0 | 0 | stretch (gates nothing) |
| gain | ac.gain_min_db | at least 14 dB | 15.11 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf | noise.nf_max_db | at most 6.5 dB | 5.4261 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf_3g_stretch | noise.nf_3g_db | at most 4.5 dB | 4.9034 | ff_hot_wcs_1v08 | 5 | 0 | stretch (gates nothing) |
| gain3_low | ac.gain_3g_db | at least 14 dB | 17.578 | ff_hot_wcs_1v08 | 0 | 0 | mismatch row, nominal run held here |
| gain3_high | ac.gain_3g_db | at most 16.5 dB | 19.143 | ss_hot_bcs_1v32 | 9 | 0 | mismatch row, nominal run held here; stretch |
| k | sp.k_min | at least 1  | 99.116 | ff_hot_1v08 | 0 | 0 | every corner |
| startup | startup.settle_us | at most 1 us | 0.31681 | ff_hot_wcs_1v32 tramp=1e-06 | 0 | 0 | every corner |
| power | power.pdc_mw | at most 13 mW | 14.076 | ss_hot_bcs_1v32 | 1 | 0 | asked at tt only (information here) |
| idd_off | off.idd_off_ua | at most 1 uA | 0.97255 | ff_hot_1v32 | 0 | 0 | every corner |
| idd_off_hot | off.idd_off_ua | at most 1 uA | 0.97255 | ff_hot_1v32 temp=105 | 0 | 0 | asked at ff_cold only (information here) |
| startup_branch | startup.startup_branch_pct | at most 2 % | 0.12364 | ss_cold_1v32 tramp=1e-06 | 0 | 0 | every corner |
| enable_restart | enable.en_ierr_pct | at most 2 % | 0.00032582 | ff_hot_1v32 | 0 | 0 | every corner |
| enable_off | enable.en_idd_off_ua | at most 1 uA | 0.97255 | ff_hot_1v32 | 0 | 0 | every corner |
| enable_settle | enable.en_settle_us | at most 1 us | 0.5439 | ss_cold_1v08 | 0 | 0 | every corner |

Nominal 3 GHz gain over the crossings: 17.58 dB (ff_hot_wcs_1v08) to 19.14 dB (ss_hot_bcs_1v32), a spread of 1.57 dB without mismatch, against the goal gain3_spread_db of at most 2.5 dB (which is taken over the locked corners with mismatch; information only).

## ss_cold_1v08: ss MOS, 1.08 V, -40 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.616 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.616 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.083 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.115 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.115 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 1.9845 |  |  |  |  | no row |
| ac | - | i2_ma | 3.0441 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.0812 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.6835 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 1.9845 |  |  |  |  | no row |
| noise | - | i2_ma | 3.0441 |  |  |  |  | no row |
| sp | - | k_min | 132.96 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0309 |  |  |  |  | no row |
| sp | - | i1_ma | 1.9845 |  |  |  |  | no row |
| sp | - | i2_ma | 3.0441 |  |  |  |  | no row |
| power | - | pdc_mw | 7.268 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 1.9845 |  |  |  |  | no row |
| power | - | i2_ma | 3.0441 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00085878 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.056993 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 6.667e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0018557 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.5439 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.076139 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.067867 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 1.9845 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.0441 |  |  |  |  | no row |

## ss_cold_1v32: ss MOS, 1.32 V, -40 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.235 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.235 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.143 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.192 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.192 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.0018 |  |  |  |  | no row |
| ac | - | i2_ma | 3.0222 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.1177 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.7265 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.0018 |  |  |  |  | no row |
| noise | - | i2_ma | 3.0222 |  |  |  |  | no row |
| sp | - | k_min | 132.77 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0288 |  |  |  |  | no row |
| sp | - | i1_ma | 2.0018 |  |  |  |  | no row |
| sp | - | i2_ma | 3.0222 |  |  |  |  | no row |
| power | - | pdc_mw | 8.8416 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.0018 |  |  |  |  | no row |
| power | - | i2_ma | 3.0222 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0011041 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.062781 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 4.8256e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.001777 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.46204 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.29895 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.12364 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.0018 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.0222 |  |  |  |  | no row |

## ff_hot_1v08: ff MOS, 1.08 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.973 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.973 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.075 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.902 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.902 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.6481 |  |  |  |  | no row |
| ac | - | i2_ma | 4.03 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.3338 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8808 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.6481 |  |  |  |  | no row |
| noise | - | i2_ma | 4.03 |  |  |  |  | no row |
| sp | - | k_min | 99.116 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0469 |  |  |  |  | no row |
| sp | - | i1_ma | 2.6481 |  |  |  |  | no row |
| sp | - | i2_ma | 4.03 |  |  |  |  | no row |
| power | - | pdc_mw | 9.7885 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.6481 |  |  |  |  | no row |
| power | - | i2_ma | 4.03 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.88815 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.88815 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 7.5527e-09 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.88815 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.42569 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.069331 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.050405 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.6481 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 4.03 |  |  |  |  | no row |

## ff_hot_1v32: ff MOS, 1.32 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.423 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.423 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.824 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.763 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.763 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.7751 |  |  |  |  | no row |
| ac | - | i2_ma | 4.0927 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.2397 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8091 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.7751 |  |  |  |  | no row |
| noise | - | i2_ma | 4.0927 |  |  |  |  | no row |
| sp | - | k_min | 114.33 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0423 |  |  |  |  | no row |
| sp | - | i1_ma | 2.7751 |  |  |  |  | no row |
| sp | - | i2_ma | 4.0927 |  |  |  |  | no row |
| power | - | pdc_mw | 12.2 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.7751 |  |  |  |  | no row |
| power | - | i2_ma | 4.0927 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.97255 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.97255 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.00032582 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.97255 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.37106 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.26957 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.077813 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.7751 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 4.0927 |  |  |  |  | no row |

## ss_cold_bcs_1v08: ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.21 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.21 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.291 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.583 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.583 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.2152 |  |  |  |  | no row |
| ac | - | i2_ma | 3.5022 |  |  |  |  | no row |
| noise | - | nf_max_db | 3.9859 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.6501 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.2152 |  |  |  |  | no row |
| noise | - | i2_ma | 3.5022 |  |  |  |  | no row |
| sp | - | k_min | 121.72 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0333 |  |  |  |  | no row |
| sp | - | i1_ma | 2.2152 |  |  |  |  | no row |
| sp | - | i2_ma | 3.5022 |  |  |  |  | no row |
| power | - | pdc_mw | 8.3282 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.2152 |  |  |  |  | no row |
| power | - | i2_ma | 3.5022 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00082169 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.056962 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.4277e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0020073 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.46349 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.043577 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.058155 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.2152 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.5022 |  |  |  |  | no row |

## ss_cold_bcs_1v32: ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -15.73 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -15.73 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.577 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.884 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.884 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.2512 |  |  |  |  | no row |
| ac | - | i2_ma | 3.4794 |  |  |  |  | no row |
| noise | - | nf_max_db | 3.9702 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.6528 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.2512 |  |  |  |  | no row |
| noise | - | i2_ma | 3.4794 |  |  |  |  | no row |
| sp | - | k_min | 120.08 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0311 |  |  |  |  | no row |
| sp | - | i1_ma | 2.2512 |  |  |  |  | no row |
| sp | - | i2_ma | 3.4794 |  |  |  |  | no row |
| power | - | pdc_mw | 10.169 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.2512 |  |  |  |  | no row |
| power | - | i2_ma | 3.4794 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0010568 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.062756 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 4.0911e-06 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0016151 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.38631 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.24142 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.10594 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.2512 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.4794 |  |  |  |  | no row |

## ff_hot_wcs_1v08: ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.512 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.512 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.11 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.578 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.578 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.4125 |  |  |  |  | no row |
| ac | - | i2_ma | 3.5576 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.4261 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.9034 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.4125 |  |  |  |  | no row |
| noise | - | i2_ma | 3.5576 |  |  |  |  | no row |
| sp | - | k_min | 116.67 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.044 |  |  |  |  | no row |
| sp | - | i1_ma | 2.4125 |  |  |  |  | no row |
| sp | - | i2_ma | 3.5576 |  |  |  |  | no row |
| power | - | pdc_mw | 8.6923 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.4125 |  |  |  |  | no row |
| power | - | i2_ma | 3.5576 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.88806 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.88806 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.7877e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.88806 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.49097 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.10481 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.057723 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.4125 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.5576 |  |  |  |  | no row |

## ff_hot_wcs_1v32: ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.547 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.547 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.652 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.221 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.221 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.5199 |  |  |  |  | no row |
| ac | - | i2_ma | 3.616 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.3775 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8705 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.5199 |  |  |  |  | no row |
| noise | - | i2_ma | 3.616 |  |  |  |  | no row |
| sp | - | k_min | 128.55 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0399 |  |  |  |  | no row |
| sp | - | i1_ma | 2.5199 |  |  |  |  | no row |
| sp | - | i2_ma | 3.616 |  |  |  |  | no row |
| power | - | pdc_mw | 10.822 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.5199 |  |  |  |  | no row |
| power | - | i2_ma | 3.616 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.97245 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.97245 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 6.5822e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.97245 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.43277 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.31681 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.089056 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.5199 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.616 |  |  |  |  | no row |

## ss_hot_bcs_1v32: ss MOS, 1.32 V, 105 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.557 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.557 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.906 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 19.143 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 19.143 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 3.094 |  |  |  |  | no row |
| ac | - | i2_ma | 4.7654 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.216 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8445 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 3.094 |  |  |  |  | no row |
| noise | - | i2_ma | 4.7654 |  |  |  |  | no row |
| sp | - | k_min | 107.72 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0413 |  |  |  |  | no row |
| sp | - | i1_ma | 3.094 |  |  |  |  | no row |
| sp | - | i2_ma | 4.7654 |  |  |  |  | no row |
| power | - | pdc_mw | 14.076 | mW | power | at most 13 | asked at tt only (information here) | missed |
| power | - | i1_ma | 3.094 |  |  |  |  | no row |
| power | - | i2_ma | 4.7654 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.062756 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.062756 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 5.9521e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.072836 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.36986 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.23512 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.047273 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 3.094 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 4.7654 |  |  |  |  | no row |
