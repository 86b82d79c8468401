# Crossings run: the short benches at the crossings of the specification's ranges

Written by `make crossings` (the runner in `crossings/`), 2026-12-23 15:19 UTC, on the project's netlists at git revision a66d6bf (no uncommitted change in ip/, benches/, rfmeas/, signoff/, crossings/).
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
| s11 | ac.s11_max_db | at most -9 dB | -15.739 | ss_cold_bcs_1v32 | 0 | 0 | every corner |
| s11_stretch | ac.s11_max_db | at most -10 dB | -15.739 | ss_cold_bcs_1v32 | 0 | 0 | stretch (gates nothing) |
| gain | ac.gain_min_db | at least 14 dB | 15.072 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf | noise.nf_max_db | at most 6.5 dB | 5.4375 | ff_hot_wcs_1v08 | 0 | 0 | every corner |
| nf_3g_stretch | noise.nf_3g_db | at most 4.5 dB | 4.9127 | ff_hot_wcs_1v08 | 4 | 0 | stretch (gates nothing) |
| gain3_low | ac.gain_3g_db | at least 14 dB | 17.546 | ff_hot_wcs_1v08 | 0 | 0 | mismatch row, nominal run held here |
| gain3_high | ac.gain_3g_db | at most 16.5 dB | 18.836 | ss_cold_bcs_1v32 | 8 | 0 | mismatch row, nominal run held here; stretch |
| k | sp.k_min | at least 1  | 100.6 | ff_hot_1v08 | 0 | 0 | every corner |
| startup | startup.settle_us | at most 1 us | 0.29164 | ff_hot_wcs_1v32 tramp=1e-06 | 0 | 0 | every corner |
| power | power.pdc_mw | at most 13 mW | 13.547 | ff_hot_1v32 | 1 | 0 | asked at tt only (information here) |
| idd_off | off.idd_off_ua | at most 1 uA | 0.98781 | ff_hot_1v32 | 0 | 0 | every corner |
| idd_off_hot | off.idd_off_ua | at most 1 uA | 0.98781 | ff_hot_1v32 temp=105 | 0 | 0 | asked at ff_cold only (information here) |
| startup_branch | startup.startup_branch_pct | at most 2 % | 0.1243 | ss_cold_1v32 tramp=1e-06 | 0 | 0 | every corner |
| enable_restart | enable.en_ierr_pct | at most 2 % | 0.00037746 | ss_cold_bcs_1v08 | 0 | 0 | every corner |
| enable_off | enable.en_idd_off_ua | at most 1 uA | 0.98781 | ff_hot_1v32 | 0 | 0 | every corner |
| enable_settle | enable.en_settle_us | at most 1 us | 0.56196 | ss_cold_1v08 | 0 | 0 | every corner |

Nominal 3 GHz gain over the crossings: 17.55 dB (ff_hot_wcs_1v08) to 18.84 dB (ss_cold_bcs_1v32), a spread of 1.29 dB without mismatch, against the goal gain3_spread_db of at most 2.5 dB (which is taken over the locked corners with mismatch; information only).

## ss_cold_1v08: ss MOS, 1.08 V, -40 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.607 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.607 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.017 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.052 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.052 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 1.9724 |  |  |  |  | no row |
| ac | - | i2_ma | 3.0259 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.0964 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.6962 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 1.9724 |  |  |  |  | no row |
| noise | - | i2_ma | 3.0259 |  |  |  |  | no row |
| sp | - | k_min | 133.56 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0308 |  |  |  |  | no row |
| sp | - | i1_ma | 1.9724 |  |  |  |  | no row |
| sp | - | i2_ma | 3.0259 |  |  |  |  | no row |
| power | - | pdc_mw | 8.002 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 1.9724 |  |  |  |  | no row |
| power | - | i2_ma | 3.0259 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.0006781 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.06011 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 3.5489e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0016535 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.56196 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.05994 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.068478 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 1.9724 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.0259 |  |  |  |  | no row |

## ss_cold_1v32: ss MOS, 1.32 V, -40 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.236 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.236 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.087 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.137 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.137 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 1.9923 |  |  |  |  | no row |
| ac | - | i2_ma | 3.0089 |  |  |  |  | no row |
| noise | - | nf_max_db | 4.1306 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.7372 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 1.9923 |  |  |  |  | no row |
| noise | - | i2_ma | 3.0089 |  |  |  |  | no row |
| sp | - | k_min | 133.21 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0287 |  |  |  |  | no row |
| sp | - | i1_ma | 1.9923 |  |  |  |  | no row |
| sp | - | i2_ma | 3.0089 |  |  |  |  | no row |
| power | - | pdc_mw | 9.7652 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 1.9923 |  |  |  |  | no row |
| power | - | i2_ma | 3.0089 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00089576 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.067803 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 4.0154e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0010889 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.47144 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.28403 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.1243 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 1.9923 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.0089 |  |  |  |  | no row |

## ff_hot_1v08: ff MOS, 1.08 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.063 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.063 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.036 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.871 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.871 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.6346 |  |  |  |  | no row |
| ac | - | i2_ma | 4.0061 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.3459 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.8908 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.6346 |  |  |  |  | no row |
| noise | - | i2_ma | 4.0061 |  |  |  |  | no row |
| sp | - | k_min | 100.6 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0467 |  |  |  |  | no row |
| sp | - | i1_ma | 2.6346 |  |  |  |  | no row |
| sp | - | i2_ma | 4.0061 |  |  |  |  | no row |
| power | - | pdc_mw | 10.835 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.6346 |  |  |  |  | no row |
| power | - | i2_ma | 4.0061 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.90077 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.90077 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 1.0552e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.90077 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.44041 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.046179 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.050402 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.6346 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 4.0061 |  |  |  |  | no row |

## ff_hot_1v32: ff MOS, 1.32 V, 105 C, typical passives: met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.422 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.422 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 16.803 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.742 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.742 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.7698 |  |  |  |  | no row |
| ac | - | i2_ma | 4.0842 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.2456 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.814 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.7698 |  |  |  |  | no row |
| noise | - | i2_ma | 4.0842 |  |  |  |  | no row |
| sp | - | k_min | 114.61 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0422 |  |  |  |  | no row |
| sp | - | i1_ma | 2.7698 |  |  |  |  | no row |
| sp | - | i2_ma | 4.0842 |  |  |  |  | no row |
| power | - | pdc_mw | 13.547 | mW | power | at most 13 | asked at tt only (information here) | missed |
| power | - | i1_ma | 2.7698 |  |  |  |  | no row |
| power | - | i2_ma | 4.0842 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.98781 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.98781 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 2.0655e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.98781 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.37937 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.25459 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.077703 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.7698 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 4.0842 |  |  |  |  | no row |

## ss_cold_bcs_1v08: ss MOS, 1.08 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -16.213 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -16.213 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.231 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.524 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.524 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.2019 |  |  |  |  | no row |
| ac | - | i2_ma | 3.4806 |  |  |  |  | no row |
| noise | - | nf_max_db | 3.9993 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.6617 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.2019 |  |  |  |  | no row |
| noise | - | i2_ma | 3.4806 |  |  |  |  | no row |
| sp | - | k_min | 122.23 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0332 |  |  |  |  | no row |
| sp | - | i1_ma | 2.2019 |  |  |  |  | no row |
| sp | - | i2_ma | 3.4806 |  |  |  |  | no row |
| power | - | pdc_mw | 9.1883 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.2019 |  |  |  |  | no row |
| power | - | i2_ma | 3.4806 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00067754 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.059872 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 0.00037746 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0018375 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.48171 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.032053 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.058746 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.2019 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.4806 |  |  |  |  | no row |

## ss_cold_bcs_1v32: ss MOS, 1.32 V, -40 C, bcs passives (res bcs, cap bcs, hbt bcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -15.739 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -15.739 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 17.528 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.836 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.836 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.2414 |  |  |  |  | no row |
| ac | - | i2_ma | 3.4648 |  |  |  |  | no row |
| noise | - | nf_max_db | 3.9809 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 3.662 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | met |
| noise | - | i1_ma | 2.2414 |  |  |  |  | no row |
| noise | - | i2_ma | 3.4648 |  |  |  |  | no row |
| sp | - | k_min | 120.45 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.031 |  |  |  |  | no row |
| sp | - | i1_ma | 2.2414 |  |  |  |  | no row |
| sp | - | i2_ma | 3.4648 |  |  |  |  | no row |
| power | - | pdc_mw | 11.257 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.2414 |  |  |  |  | no row |
| power | - | i2_ma | 3.4648 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.00089645 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.067636 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 3.123e-08 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.0010801 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.39523 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.2317 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.10649 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.2414 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.4648 |  |  |  |  | no row |

## ff_hot_wcs_1v08: ff MOS, 1.08 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.49 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.49 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.072 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 17.546 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 17.546 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.4025 |  |  |  |  | no row |
| ac | - | i2_ma | 3.5411 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.4375 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.9127 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.4025 |  |  |  |  | no row |
| noise | - | i2_ma | 3.5411 |  |  |  |  | no row |
| sp | - | k_min | 117.83 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0439 |  |  |  |  | no row |
| sp | - | i1_ma | 2.4025 |  |  |  |  | no row |
| sp | - | i2_ma | 3.5411 |  |  |  |  | no row |
| power | - | pdc_mw | 9.6169 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.4025 |  |  |  |  | no row |
| power | - | i2_ma | 3.5411 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.90068 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.90068 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 2.8068e-05 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.90067 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.50699 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.080923 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.057679 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.4025 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.5411 |  |  |  |  | no row |

## ff_hot_wcs_1v32: ff MOS, 1.32 V, 105 C, wcs passives (res wcs, cap wcs, hbt wcs): met

| bench | condition | figure | value | unit | row | limit | asked | verdict |
|---|---|---|---|---|---|---|---|---|
| ac | - | s11_max_db | -17.535 | dB | s11 | at most -9 | every corner | met |
| ac | - | s11_max_db | -17.535 | dB | s11_stretch | at most -10 | stretch (gates nothing) | met |
| ac | - | gain_min_db | 15.625 | dB | gain | at least 14 | every corner | met |
| ac | - | gain_3g_db | 18.194 | dB | gain3_low | at least 14 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold | met |
| ac | - | gain_3g_db | 18.194 | dB | gain3_high | at most 16.5 | held here on the nominal run; the row asks 10 mismatch samples at tt, ss_hot, ss_hot_bcs, ss_cold, ff_cold; stretch | missed |
| ac | - | i1_ma | 2.5141 |  |  |  |  | no row |
| ac | - | i2_ma | 3.6069 |  |  |  |  | no row |
| noise | - | nf_max_db | 5.3853 | dB | nf | at most 6.5 | every corner | met |
| noise | - | nf_3g_db | 4.877 | dB | nf_3g_stretch | at most 4.5 | stretch (gates nothing) | missed |
| noise | - | i1_ma | 2.5141 |  |  |  |  | no row |
| noise | - | i2_ma | 3.6069 |  |  |  |  | no row |
| sp | - | k_min | 128.9 |  | k | at least 1 | every corner | met |
| sp | - | mu_min | 1.0398 |  |  |  |  | no row |
| sp | - | i1_ma | 2.5141 |  |  |  |  | no row |
| sp | - | i2_ma | 3.6069 |  |  |  |  | no row |
| power | - | pdc_mw | 11.991 | mW | power | at most 13 | asked at tt only (information here) | met |
| power | - | i1_ma | 2.5141 |  |  |  |  | no row |
| power | - | i2_ma | 3.6069 |  |  |  |  | no row |
| off | - | idd_off_ua | 0.98771 | uA | idd_off | at most 1 | every corner | met |
| off | temp=105 | idd_off_ua | 0.98771 | uA | idd_off_hot | at most 1 | asked at ff_cold only (information here) | met |
| enable | - | en_ierr_pct | 8.6705e-09 | % | enable_restart | at most 2 | every corner | met |
| enable | - | en_idd_off_ua | 0.98771 | uA | enable_off | at most 1 | every corner | met |
| enable | - | en_settle_us | 0.44193 | us | enable_settle | at most 1 | every corner | met |
| startup | tramp=1e-06 | settle_us | 0.29164 | us | startup | at most 1 | every corner | met |
| startup | tramp=1e-06 | startup_branch_pct | 0.089015 | % | startup_branch | at most 2 | every corner | met |
| startup | tramp=1e-06 | i1_ma | 2.5141 |  |  |  |  | no row |
| startup | tramp=1e-06 | i2_ma | 3.6069 |  |  |  |  | no row |
