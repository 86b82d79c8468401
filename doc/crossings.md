# Crossings run: the short benches at the crossings of the specification's ranges

Written by `make crossings` (the runner in `crossings/`), 2026-12-23 07:24 UTC, on the project's netlists at git revision 0edbcb9 (no uncommitted change in ip/, benches/, rfmeas/, signoff/, crossings/).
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

Worst of each row over the crossings (information rows too):

| row | figure | limit | worst | where | crossings missed | crossings failed | asked |
|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | at most -9 dB | -15.598 | ss_cold_bcs_1v32 | 0 | 0 | every corner |
| s11_stretch | ac.s11_max_db | at most -10 dB | -15.598 | ss_cold_bcs_1v32 | 0 | 0 | stretch (gates nothing) |
| gain | ac.gain_min_db | at least 14 dB | 15.132 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf | noise.nf_max_db | at most 6.5 dB | 5.5341 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf_3g_stretch | noise.nf_3g_db | at most 4.5 dB | 5.027 | ff_hot_wcs_1v08 | 4 | 0 | stretch (gates nothing) |
| gain3_low | ac.gain_3g_db | at least 14 dB | 17.597 | ff_hot_wcs_1v08 | 0 | 0 | mismatch row, nominal run held here |
| gain3_high | ac.gain_3g_db | at most 16.5 dB | 19.461 | ss_cold_bcs_1v32 | 8 | 0 | mismatch row, nominal run held here; stretch |
| k | sp.k_min | at least 1  | 100.48 | ff_hot_1v08 | 0 | 0 | every corner |
| startup | startup.settle_us | at most 1 us | 0.30214 | ff_hot_wcs_1v32 tramp=1e-06 | 0 | 0 | every corner |
| power | power.pdc_mw | at most 13 mW | 12.562 | ff_hot_1v32 | 0 | 0 | asked at tt only (information here) |
| idd_off | off.idd_off_ua | at most 1 uA | 0.96803 | ff_hot_1v32 | 0 | 0 | every corner |
| idd_off_hot | off.idd_off_ua | at most 1 uA | 0.96803 | ff_hot_1v32 temp=105 | 0 | 0 | asked at ff_cold only (information here) |
| startup_branch | startup.startup_branch_pct | at most 2 % | 0.1185 | ss_cold_1v32 tramp=1e-06 | 0 | 0 | every corner |
| enable_restart | enable.en_ierr_pct | at most 2 % | 0.00035683 | ff_hot_1v08 | 0 | 0 | every corner |
| enable_off | enable.en_idd_off_ua | at most 1 uA | 0.96803 | ff_hot_1v32 | 0 | 0 | every corner |

Nominal 3 GHz gain over the crossings: 17.6 dB (ff_hot_wcs_1v08) to 19.46 dB (ss_cold_bcs_1v32), a spread of 1.86 dB without mismatch, against the goal gain3_spread_db of at most 2.5 dB (which is taken over the locked corners with mismatch; information only).

## ss_cold_1v08: ss MOS, 1.08 V, -40 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.624 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.624 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.152 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.182 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.182 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 1.9976 |  |  |  |  | no row |
| ac | - | i2_ma | 3.0636 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.2209 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.8402 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 1.9976 |  |  |  |  | no row |
| noise | - | i2_ma | 3.0636 |  |  |  |  | no row |
| sp | - | k_min | 132.32 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.031 |  |  |  |  | no row |
| sp | - | i1_ma | 1.9976 |  |  |  |  | no row |
| sp | - | i2_ma | 3.0636 |  |  |  |  | no row |
| power | - | pdc_mw | 7.3528 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 1.9976 |  |  |  |  | no row |
| power | - | i2_ma | 3.0636 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00076985 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.056404 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.5018e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0018001 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.064627 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.064946 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 1.9976 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.0636 |  |  |  |  | no row |

## ss_cold_1v32: ss MOS, 1.32 V, -40 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.191 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.191 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.929 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.959 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.959 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.1437 |  |  |  |  | no row |
| ac | - | i2_ma | 3.2215 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.0985 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.7507 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.1437 |  |  |  |  | no row |
| noise | - | i2_ma | 3.2215 |  |  |  |  | no row |
| sp | - | k_min | 126.55 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0299 |  |  |  |  | no row |
| sp | - | i1_ma | 2.1437 |  |  |  |  | no row |
| sp | - | i2_ma | 3.2215 |  |  |  |  | no row |
| power | - | pdc_mw | 9.4257 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.1437 |  |  |  |  | no row |
| power | - | i2_ma | 3.2215 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0011566 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.062113 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.00018158 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0016343 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.27813 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.1185 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.1437 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.2215 |  |  |  |  | no row |

## ff_hot_1v08: ff MOS, 1.08 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.055 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.055 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.039 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.873 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.873 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.6357 |  |  |  |  | no row |
| ac | - | i2_ma | 4.008 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.4614 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.0192 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.6357 |  |  |  |  | no row |
| noise | - | i2_ma | 4.008 |  |  |  |  | no row |
| sp | - | k_min | 100.48 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0467 |  |  |  |  | no row |
| sp | - | i1_ma | 2.6357 |  |  |  |  | no row |
| sp | - | i2_ma | 4.008 |  |  |  |  | no row |
| power | - | pdc_mw | 9.774 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.6357 |  |  |  |  | no row |
| power | - | i2_ma | 4.008 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.88378 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.88378 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.00035683 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.88378 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.061028 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.049169 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.6357 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 4.008 |  |  |  |  | no row |

## ff_hot_1v32: ff MOS, 1.32 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.958 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.958 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.132 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 19.056 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 19.056 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.8552 |  |  |  |  | no row |
| ac | - | i2_ma | 4.2218 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.2762 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.87 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.8552 |  |  |  |  | no row |
| noise | - | i2_ma | 4.2218 |  |  |  |  | no row |
| sp | - | k_min | 109.97 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0434 |  |  |  |  | no row |
| sp | - | i1_ma | 2.8552 |  |  |  |  | no row |
| sp | - | i2_ma | 4.2218 |  |  |  |  | no row |
| power | - | pdc_mw | 12.562 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.8552 |  |  |  |  | no row |
| power | - | i2_ma | 4.2218 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.96803 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.96803 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 2.8087e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.96803 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.25884 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.075992 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.8552 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 4.2218 |  |  |  |  | no row |

## ss_cold_bcs_1v08: ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.21 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.21 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.278 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.57 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.57 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.2124 |  |  |  |  | no row |
| ac | - | i2_ma | 3.4976 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.1472 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.8235 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.2124 |  |  |  |  | no row |
| noise | - | i2_ma | 3.4976 |  |  |  |  | no row |
| sp | - | k_min | 121.83 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0333 |  |  |  |  | no row |
| sp | - | i1_ma | 2.2124 |  |  |  |  | no row |
| sp | - | i2_ma | 3.4976 |  |  |  |  | no row |
| power | - | pdc_mw | 8.3694 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.2124 |  |  |  |  | no row |
| power | - | i2_ma | 3.4976 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00078292 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.056369 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 5.7182e-09 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.001924 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.035432 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.055667 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.2124 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.4976 |  |  |  |  | no row |

## ss_cold_bcs_1v32: ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -15.598 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -15.598 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 18.166 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 19.461 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 19.461 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.3745 |  |  |  |  | no row |
| ac | - | i2_ma | 3.6638 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.0186 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.7193 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.3745 |  |  |  |  | no row |
| noise | - | i2_ma | 3.6638 |  |  |  |  | no row |
| sp | - | k_min | 115.66 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.032 |  |  |  |  | no row |
| sp | - | i1_ma | 2.3745 |  |  |  |  | no row |
| sp | - | i2_ma | 3.6638 |  |  |  |  | no row |
| power | - | pdc_mw | 10.71 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.3745 |  |  |  |  | no row |
| power | - | i2_ma | 3.6638 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0011185 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.062085 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.2337e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0014296 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.22973 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.10157 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.3745 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.6638 |  |  |  |  | no row |

## ff_hot_wcs_1v08: ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.524 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.524 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.132 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.597 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.597 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.4184 |  |  |  |  | no row |
| ac | - | i2_ma | 3.5673 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.5341 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.027 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.4184 |  |  |  |  | no row |
| noise | - | i2_ma | 3.5673 |  |  |  |  | no row |
| sp | - | k_min | 115.98 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0442 |  |  |  |  | no row |
| sp | - | i1_ma | 2.4184 |  |  |  |  | no row |
| sp | - | i2_ma | 3.5673 |  |  |  |  | no row |
| power | - | pdc_mw | 8.7386 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.4184 |  |  |  |  | no row |
| power | - | i2_ma | 3.5673 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.88368 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.88368 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 8.3408e-07 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.88368 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.094026 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.056298 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.4184 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.5673 |  |  |  |  | no row |

## ff_hot_wcs_1v32: ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.769 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.769 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.115 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.66 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.66 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.6218 |  |  |  |  | no row |
| ac | - | i2_ma | 3.7745 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.3659 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8944 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.6218 |  |  |  |  | no row |
| noise | - | i2_ma | 3.7745 |  |  |  |  | no row |
| sp | - | k_min | 122.5 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0413 |  |  |  |  | no row |
| sp | - | i1_ma | 2.6218 |  |  |  |  | no row |
| sp | - | i2_ma | 3.7745 |  |  |  |  | no row |
| power | - | pdc_mw | 11.26 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.6218 |  |  |  |  | no row |
| power | - | i2_ma | 3.7745 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.96793 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.96793 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 4.4277e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.96793 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.30214 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.086949 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.6218 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.7745 |  |  |  |  | no row |
