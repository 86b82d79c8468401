# Crossings run: the short benches at the crossings of the specification's ranges

Written by `make crossings` (the runner in `crossings/`), 2026-12-23 05:49 UTC, on the project's netlists at git revision 9f44b4e (no uncommitted change in ip/, benches/, rfmeas/, signoff/, crossings/).
Netlists as signoff reported them: Schematic of lna_bias, lna_mirror, lna_cg, lna_cs (no layout, no extraction).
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
| ss_cold_1v08 | ss MOS, 1.08 V, -40 C, typical passives | **FAILED** | - | enable_off |
| ss_cold_1v32 | ss MOS, 1.32 V, -40 C, typical passives | **FAILED** | - | enable_off |
| ff_hot_1v08 | ff MOS, 1.08 V, 105 C, typical passives | **met** | - | - |
| ff_hot_1v32 | ff MOS, 1.32 V, 105 C, typical passives | **met** | - | - |
| ss_cold_bcs_1v08 | ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs) | **FAILED** | - | enable_off |
| ss_cold_bcs_1v32 | ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs) | **FAILED** | - | enable_off |
| ff_hot_wcs_1v08 | ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs) | **met** | - | - |
| ff_hot_wcs_1v32 | ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs) | **met** | - | - |

Worst of each row over the crossings (information rows too):

| row | figure | limit | worst | where | crossings missed | crossings failed | asked |
|---|---|---|---|---|---|---|---|
| s11 | ac.s11_max_db | at most -9 dB | -15.293 | ss_cold_bcs_1v32 | 0 | 0 | every corner |
| s11_stretch | ac.s11_max_db | at most -10 dB | -15.293 | ss_cold_bcs_1v32 | 0 | 0 | stretch (gates nothing) |
| gain | ac.gain_min_db | at least 14 dB | 15.799 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf | noise.nf_max_db | at most 6.5 dB | 5.4365 | ff_hot_1v08 | 0 | 0 | every corner |
| nf_3g_stretch | noise.nf_3g_db | at most 4.5 dB | 5.0291 | ff_hot_1v08 | 4 | 0 | stretch (gates nothing) |
| gain3_low | ac.gain_3g_db | at least 14 dB | 19.249 | ff_hot_wcs_1v08 | 0 | 0 | mismatch row, nominal run held here |
| gain3_high | ac.gain_3g_db | at most 16.5 dB | 22.235 | ss_cold_bcs_1v32 | 8 | 0 | mismatch row, nominal run held here; stretch |
| k | sp.k_min | at least 1  | 88.249 | ff_hot_1v08 | 0 | 0 | every corner |
| startup | startup.settle_us | at most 1 us | 0.37288 | ss_cold_1v32 tramp=1e-06 | 0 | 0 | every corner |
| power | power.pdc_mw | at most 13 mW | 10.857 | ff_hot_1v32 | 0 | 0 | asked at tt only (information here) |
| idd_off | off.idd_off_ua | at most 1 uA | 0.92458 | ff_hot_1v32 | 0 | 0 | every corner |
| idd_off_hot | off.idd_off_ua | at most 1 uA | 0.92458 | ff_hot_1v32 temp=105 | 0 | 0 | asked at ff_cold only (information here) |
| startup_branch | startup.startup_branch_pct | at most 2 % | 0.11345 | ss_cold_1v32 tramp=1e-06 | 0 | 0 | every corner |
| enable_restart | enable.en_ierr_pct | at most 2 % | 0.0027289 | ff_hot_1v08 | 0 | 0 | every corner |
| enable_off | enable.en_idd_off_ua | at most 1 uA | 0.91933 | ff_hot_1v32 | 0 | 4 | every corner |

Nominal 3 GHz gain over the crossings: 19.25 dB (ff_hot_wcs_1v08) to 22.23 dB (ss_cold_bcs_1v32), a spread of 2.99 dB without mismatch, against the goal gain3_spread_db of at most 2.5 dB (which is taken over the locked corners with mismatch; information only).

## ss_cold_1v08: ss MOS, 1.08 V, -40 C, typical passives: FAILED

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.394 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.394 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.564 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 20.81 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 20.81 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.0919 |  |  |  |  | no row |
| ac | - | i2_ma | 2.2374 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.068 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.7277 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.0919 |  |  |  |  | no row |
| noise | - | i2_ma | 2.2374 |  |  |  |  | no row |
| sp | - | k_min | 210.45 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0309 |  |  |  |  | no row |
| sp | - | i1_ma | 2.0919 |  |  |  |  | no row |
| sp | - | i2_ma | 2.2374 |  |  |  |  | no row |
| power | - | pdc_mw | 6.7761 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.0919 |  |  |  |  | no row |
| power | - | i2_ma | 2.2374 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0014714 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.053653 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 4.781e-09 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0009043 | uA | enable_off | at most 1 | every corner | FAILED: signoff: not measured: en_idd_off_ua is 0.0009043 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["en_idd_off_ua"] |
| startup | tramp=1e-06 | settle_us | 0.28125 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.061834 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.0919 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.2374 |  |  |  |  | no row |

## ss_cold_1v32: ss MOS, 1.32 V, -40 C, typical passives: FAILED

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -15.915 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -15.915 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 18.394 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 21.645 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 21.645 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.2299 |  |  |  |  | no row |
| ac | - | i2_ma | 2.3635 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.0007 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.6463 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.2299 |  |  |  |  | no row |
| noise | - | i2_ma | 2.3635 |  |  |  |  | no row |
| sp | - | k_min | 229.71 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0299 |  |  |  |  | no row |
| sp | - | i1_ma | 2.2299 |  |  |  |  | no row |
| sp | - | i2_ma | 2.3635 |  |  |  |  | no row |
| power | - | pdc_mw | 8.6562 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.2299 |  |  |  |  | no row |
| power | - | i2_ma | 2.3635 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0016593 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.059471 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.3454e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 1.8637e-06 | uA | enable_off | at most 1 | every corner | FAILED: signoff: not measured: en_idd_off_ua is 1.8637e-06 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["en_idd_off_ua"] |
| startup | tramp=1e-06 | settle_us | 0.37288 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.11345 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.2299 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.3635 |  |  |  |  | no row |

## ff_hot_1v08: ff MOS, 1.08 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.44 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.44 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.624 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 19.633 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 19.633 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.615 |  |  |  |  | no row |
| ac | - | i2_ma | 2.7273 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.4365 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.0291 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.615 |  |  |  |  | no row |
| noise | - | i2_ma | 2.7273 |  |  |  |  | no row |
| sp | - | k_min | 88.249 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0432 |  |  |  |  | no row |
| sp | - | i1_ma | 2.615 |  |  |  |  | no row |
| sp | - | i2_ma | 2.7273 |  |  |  |  | no row |
| power | - | pdc_mw | 8.4597 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.615 |  |  |  |  | no row |
| power | - | i2_ma | 2.7273 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.84126 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.84126 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.0027289 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.839 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.0093734 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.04989 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.615 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.7273 |  |  |  |  | no row |

## ff_hot_1v32: ff MOS, 1.32 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.666 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.666 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.855 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 20.939 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 20.939 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.8196 |  |  |  |  | no row |
| ac | - | i2_ma | 2.8904 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.3074 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8833 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.8196 |  |  |  |  | no row |
| noise | - | i2_ma | 2.8904 |  |  |  |  | no row |
| sp | - | k_min | 109.97 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0392 |  |  |  |  | no row |
| sp | - | i1_ma | 2.8196 |  |  |  |  | no row |
| sp | - | i2_ma | 2.8904 |  |  |  |  | no row |
| power | - | pdc_mw | 10.857 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.8196 |  |  |  |  | no row |
| power | - | i2_ma | 2.8904 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.92458 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.92458 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.00021996 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.91933 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.19633 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.077405 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.8196 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.8904 |  |  |  |  | no row |

## ss_cold_bcs_1v08: ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): FAILED

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -15.939 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -15.939 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 18.559 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 21.284 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 21.284 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.3149 |  |  |  |  | no row |
| ac | - | i2_ma | 2.5402 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.1032 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.7335 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.3149 |  |  |  |  | no row |
| noise | - | i2_ma | 2.5402 |  |  |  |  | no row |
| sp | - | k_min | 174.77 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0321 |  |  |  |  | no row |
| sp | - | i1_ma | 2.3149 |  |  |  |  | no row |
| sp | - | i2_ma | 2.5402 |  |  |  |  | no row |
| power | - | pdc_mw | 7.6925 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.3149 |  |  |  |  | no row |
| power | - | i2_ma | 2.5402 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0014721 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.053655 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 2.1252e-09 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.00096686 | uA | enable_off | at most 1 | every corner | FAILED: signoff: not measured: en_idd_off_ua is 0.00096686 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["en_idd_off_ua"] |
| startup | tramp=1e-06 | settle_us | 0.23941 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.053012 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.3149 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.5402 |  |  |  |  | no row |

## ss_cold_bcs_1v32: ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): FAILED

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -15.293 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -15.293 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 19.503 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 22.235 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 22.235 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.4656 |  |  |  |  | no row |
| ac | - | i2_ma | 2.6659 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.0204 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.6365 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.4656 |  |  |  |  | no row |
| noise | - | i2_ma | 2.6659 |  |  |  |  | no row |
| sp | - | k_min | 187.5 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.031 |  |  |  |  | no row |
| sp | - | i1_ma | 2.4656 |  |  |  |  | no row |
| sp | - | i2_ma | 2.6659 |  |  |  |  | no row |
| power | - | pdc_mw | 9.7953 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.4656 |  |  |  |  | no row |
| power | - | i2_ma | 2.6659 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0016604 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.059474 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 4.0559e-09 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | -7.9571e-06 | uA | enable_off | at most 1 | every corner | FAILED: signoff: not measured: en_idd_off_ua is 7.9571e-06 against at most 1 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["en_idd_off_ua"] |
| startup | tramp=1e-06 | settle_us | 0.33158 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.097424 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.4656 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.6659 |  |  |  |  | no row |

## ff_hot_wcs_1v08: ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.697 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.697 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.799 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 19.249 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 19.249 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.3944 |  |  |  |  | no row |
| ac | - | i2_ma | 2.4352 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.399 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 5.0244 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.3944 |  |  |  |  | no row |
| noise | - | i2_ma | 2.4352 |  |  |  |  | no row |
| sp | - | k_min | 105.07 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0413 |  |  |  |  | no row |
| sp | - | i1_ma | 2.3944 |  |  |  |  | no row |
| sp | - | i2_ma | 2.4352 |  |  |  |  | no row |
| power | - | pdc_mw | 7.5681 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.3944 |  |  |  |  | no row |
| power | - | i2_ma | 2.4352 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.84115 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.84115 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 3.589e-06 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.8389 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.014374 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.057252 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.3944 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.4352 |  |  |  |  | no row |

## ff_hot_wcs_1v32: ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.079 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.079 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.907 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 20.427 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 20.427 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.5868 |  |  |  |  | no row |
| ac | - | i2_ma | 2.5968 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.2876 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8952 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.5868 |  |  |  |  | no row |
| noise | - | i2_ma | 2.5968 |  |  |  |  | no row |
| sp | - | k_min | 129.62 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0378 |  |  |  |  | no row |
| sp | - | i1_ma | 2.5868 |  |  |  |  | no row |
| sp | - | i2_ma | 2.5968 |  |  |  |  | no row |
| power | - | pdc_mw | 9.7465 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.5868 |  |  |  |  | no row |
| power | - | i2_ma | 2.5968 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.92447 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.92447 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.4633e-07 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.91923 | uA | enable_off | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.20157 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.08866 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.5868 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 2.5968 |  |  |  |  | no row |
