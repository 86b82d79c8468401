# Crossings run: the short benches at the crossings of the specification's ranges

Written by `make crossings` (the runner in `crossings/`), 2026-12-23 06:35 UTC, on the project's netlists at git revision b6b01dd (no uncommitted change in ip/, benches/, rfmeas/, signoff/, crossings/).
Netlists as signoff reported them: Schematic of lna_bias, lna_mirror, lna_cg, lna_cs, lna_decap (no layout, no extraction).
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
| ss_cold_1v08 | ss MOS, 1.08 V, -40 C, typical passives | **FAILED** | - | idd_off |
| ss_cold_1v32 | ss MOS, 1.32 V, -40 C, typical passives | **met** | - | - |
| ff_hot_1v08 | ff MOS, 1.08 V, 105 C, typical passives | **met** | - | - |
| ff_hot_1v32 | ff MOS, 1.32 V, 105 C, typical passives | **met** | - | - |
| ss_cold_bcs_1v08 | ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs) | **FAILED** | - | idd_off |
| ss_cold_bcs_1v32 | ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs) | **met** | - | - |
| ff_hot_wcs_1v08 | ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs) | **met** | - | - |
| ff_hot_wcs_1v32 | ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs) | **met** | - | - |

Worst of each row over the crossings (information rows too):

| row | figure | limit | worst | where | crossings missed | crossings failed | asked |
|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | at most -9 dB | -16.047 | ss_cold_bcs_1v32 | 0 | 0 | every corner |
| s11_stretch | ac.s11_max_db | at most -10 dB | -16.047 | ss_cold_bcs_1v32 | 0 | 0 | stretch (gates nothing) |
| gain | ac.gain_min_db | at least 14 dB | 15.118 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf | noise.nf_max_db | at most 6.5 dB | 5.6464 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf_3g_stretch | noise.nf_3g_db | at most 4.5 dB | 5.17 | ff_hot_wcs_1v08 | 4 | 0 | stretch (gates nothing) |
| gain3_low | ac.gain_3g_db | at least 14 dB | 17.358 | ff_hot_wcs_1v08 | 0 | 0 | mismatch row, nominal run held here |
| gain3_high | ac.gain_3g_db | at most 16.5 dB | 18.881 | ss_cold_bcs_1v32 | 8 | 0 | mismatch row, nominal run held here; stretch |
| k | sp.k_min | at least 1  | 144.46 | ff_hot_1v08 | 0 | 0 | every corner |
| startup | startup.settle_us | at most 1 us | 0.32406 | ff_hot_wcs_1v32 tramp=1e-06 | 0 | 0 | every corner |
| power | power.pdc_mw | at most 13 mW | 11.377 | ff_hot_1v32 | 0 | 0 | asked at tt only (information here) |
| idd_off | off.idd_off_ua | at most 1 uA | 0.96991 | ff_hot_1v32 | 0 | 2 | every corner |
| idd_off_hot | off.idd_off_ua | at most 1 uA | 0.96991 | ff_hot_1v32 temp=105 | 0 | 0 | asked at ff_cold only (information here) |
| startup_branch | startup.startup_branch_pct | at most 2 % | 0.13364 | ss_cold_1v32 tramp=1e-06 | 0 | 0 | every corner |
| enable_restart | enable.en_ierr_pct | at most 2 % | 0.0011357 | ss_cold_1v32 | 0 | 0 | every corner |
| enable_off | enable.en_idd_off_ua | at most 1 uA | 0.96991 | ff_hot_1v32 | 0 | 0 | every corner |

Nominal 3 GHz gain over the crossings: 17.36 dB (ff_hot_wcs_1v08) to 18.88 dB (ss_cold_bcs_1v32), a spread of 1.52 dB without mismatch, against the goal gain3_spread_db of at most 2.5 dB (which is taken over the locked corners with mismatch; information only).

## ss_cold_1v08: ss MOS, 1.08 V, -40 C, typical passives: FAILED

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.755 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.755 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.937 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.66 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.66 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 1.8059 |  |  |  |  | no row |
| ac | - | i2_ma | 2.7794 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.3626 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.0021 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 1.8059 |  |  |  |  | no row |
| noise | - | i2_ma | 2.7794 |  |  |  |  | no row |
| sp | - | k_min | 329.62 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0411 |  |  |  |  | no row |
| sp | - | i1_ma | 1.8059 |  |  |  |  | no row |
| sp | - | i2_ma | 2.7794 |  |  |  |  | no row |
| power | - | pdc_mw | 6.6256 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 1.8059 |  |  |  |  | no row |
| power | - | i2_ma | 2.7794 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00095102 | uA | idd_off | at most 1 | every corner | FAILED: signoff: not measured: idd_off_ua is 0.00095102 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["idd_off_ua"] |
| off | temp=105 | idd_off_ua | 0.056235 | uA | idd_off | at most 1 | every corner | FAILED: signoff: not measured: idd_off_ua is 0.00095102 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["idd_off_ua"] |
| off | temp=105 | idd_off_ua | 0.056235 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.00041404 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0022087 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.077757 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.073246 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 1.8059 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.7794 |  |  |  |  | no row |

## ss_cold_1v32: ss MOS, 1.32 V, -40 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.515 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.515 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.703 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.397 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.397 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 1.9375 |  |  |  |  | no row |
| ac | - | i2_ma | 2.9325 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.247 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.9168 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 1.9375 |  |  |  |  | no row |
| noise | - | i2_ma | 2.9325 |  |  |  |  | no row |
| sp | - | k_min | 358.44 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0399 |  |  |  |  | no row |
| sp | - | i1_ma | 1.9375 |  |  |  |  | no row |
| sp | - | i2_ma | 2.9325 |  |  |  |  | no row |
| power | - | pdc_mw | 8.5034 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 1.9375 |  |  |  |  | no row |
| power | - | i2_ma | 2.9325 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0013477 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.062363 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.0011357 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0018296 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.30542 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.13364 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 1.9375 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.9325 |  |  |  |  | no row |

## ff_hot_1v08: ff MOS, 1.08 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.038 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.038 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.06 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.671 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.671 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.4194 |  |  |  |  | no row |
| ac | - | i2_ma | 3.6389 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.5684 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.1532 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.4194 |  |  |  |  | no row |
| noise | - | i2_ma | 3.6389 |  |  |  |  | no row |
| sp | - | k_min | 144.46 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0532 |  |  |  |  | no row |
| sp | - | i1_ma | 2.4194 |  |  |  |  | no row |
| sp | - | i2_ma | 3.6389 |  |  |  |  | no row |
| power | - | pdc_mw | 8.8597 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.4194 |  |  |  |  | no row |
| power | - | i2_ma | 3.6389 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.88457 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.88457 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 3.5956e-07 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.88457 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.070428 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.055303 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.4194 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.6389 |  |  |  |  | no row |

## ff_hot_1v32: ff MOS, 1.32 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.009 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.009 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.006 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.634 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.634 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.613 |  |  |  |  | no row |
| ac | - | i2_ma | 3.8331 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.4238 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.0433 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.613 |  |  |  |  | no row |
| noise | - | i2_ma | 3.8331 |  |  |  |  | no row |
| sp | - | k_min | 166.55 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0505 |  |  |  |  | no row |
| sp | - | i1_ma | 2.613 |  |  |  |  | no row |
| sp | - | i2_ma | 3.8331 |  |  |  |  | no row |
| power | - | pdc_mw | 11.377 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.613 |  |  |  |  | no row |
| power | - | i2_ma | 3.8331 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.96991 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.96991 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.1338e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.96991 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.26613 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.08542 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.613 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.8331 |  |  |  |  | no row |

## ss_cold_bcs_1v08: ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): FAILED

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.504 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.504 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.073 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.054 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.054 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.0028 |  |  |  |  | no row |
| ac | - | i2_ma | 3.1636 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.2818 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.9767 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.0028 |  |  |  |  | no row |
| noise | - | i2_ma | 3.1636 |  |  |  |  | no row |
| sp | - | k_min | 266.13 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0426 |  |  |  |  | no row |
| sp | - | i1_ma | 2.0028 |  |  |  |  | no row |
| sp | - | i2_ma | 3.1636 |  |  |  |  | no row |
| power | - | pdc_mw | 7.5324 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.0028 |  |  |  |  | no row |
| power | - | i2_ma | 3.1636 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0009545 | uA | idd_off | at most 1 | every corner | FAILED: signoff: not measured: idd_off_ua is 0.0009545 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["idd_off_ua"] |
| off | temp=105 | idd_off_ua | 0.05621 | uA | idd_off | at most 1 | every corner | FAILED: signoff: not measured: idd_off_ua is 0.0009545 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["idd_off_ua"] |
| off | temp=105 | idd_off_ua | 0.05621 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 5.5001e-09 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0022939 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.043125 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.062833 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.0028 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.1636 |  |  |  |  | no row |

## ss_cold_bcs_1v32: ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.047 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.047 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.928 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.881 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.881 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.1458 |  |  |  |  | no row |
| ac | - | i2_ma | 3.3232 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.1924 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.8802 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.1458 |  |  |  |  | no row |
| noise | - | i2_ma | 3.3232 |  |  |  |  | no row |
| sp | - | k_min | 283.47 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0414 |  |  |  |  | no row |
| sp | - | i1_ma | 2.1458 |  |  |  |  | no row |
| sp | - | i2_ma | 3.3232 |  |  |  |  | no row |
| power | - | pdc_mw | 9.6435 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.1458 |  |  |  |  | no row |
| power | - | i2_ma | 3.3232 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0013247 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.062346 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.00064333 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0017018 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.23578 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.11464 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.1458 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.3232 |  |  |  |  | no row |

## ff_hot_wcs_1v08: ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.28 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.28 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.118 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.358 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.358 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.2196 |  |  |  |  | no row |
| ac | - | i2_ma | 3.2482 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.6464 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.17 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.2196 |  |  |  |  | no row |
| noise | - | i2_ma | 3.2482 |  |  |  |  | no row |
| sp | - | k_min | 170.72 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0516 |  |  |  |  | no row |
| sp | - | i1_ma | 2.2196 |  |  |  |  | no row |
| sp | - | i2_ma | 3.2482 |  |  |  |  | no row |
| power | - | pdc_mw | 7.9352 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.2196 |  |  |  |  | no row |
| power | - | i2_ma | 3.2482 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.88447 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.88447 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 5.8137e-07 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.88447 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.10687 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.063227 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.2196 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.2482 |  |  |  |  | no row |

## ff_hot_wcs_1v32: ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.589 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.589 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.985 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.24 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.24 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.4016 |  |  |  |  | no row |
| ac | - | i2_ma | 3.4336 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.5139 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.0713 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.4016 |  |  |  |  | no row |
| noise | - | i2_ma | 3.4336 |  |  |  |  | no row |
| sp | - | k_min | 198.28 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0491 |  |  |  |  | no row |
| sp | - | i1_ma | 2.4016 |  |  |  |  | no row |
| sp | - | i2_ma | 3.4336 |  |  |  |  | no row |
| power | - | pdc_mw | 10.214 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.4016 |  |  |  |  | no row |
| power | - | i2_ma | 3.4336 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.9698 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.9698 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.8144e-06 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.9698 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.32406 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.097598 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.4016 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.4336 |  |  |  |  | no row |
