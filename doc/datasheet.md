# Datasheet of the self-tuned 4 MHz elliptic low-pass filter

The filter is a fully differential third-order elliptic active-RC section on IHP SG13G2, with 0.1 dB of passband ripple, a transmission zero near 8.4 MHz and a -3 dB cutoff of 4 MHz. It simulates a doubly terminated LC ladder with three leapfrog integrators (the CMMB elliptic filter paper, Section 2). Every integrator capacitor and both C2 coupling capacitors are 4-bit binary cap_cmim banks, C = C0 + n dC, with dC at 3.25% and C0 at 0.772 of the value at code 7. A tuning loop sets the code from an RC replica and the 24 MHz reference clock after each start.

Every figure on this page names the bench, corner and commit that made it. The figures come from the schematic, with the kit's junction areas and estimated wire loads, except in the section Op-amp layout, whose figures come from the extracted op-amp alone. No figure comes from a model yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -40 to 125 C |
| Input common mode | 0.30 vdd ±50 mV from the driving stage, through 100 ohm a side |
| Load | 10 kohm between outp and outn, 1 pF a side |
| Bias current ibias | 10 uA into the pin |
| Tuning reference vref | 0.80 V, through 100 ohm |
| Reference clock clk | 24 MHz |

## Normal operation

After power-up, hold rst_n low until the supply and ibias are settled, then release it. The held code is 0 while rst_n is low, which puts the cutoff at 5.19 MHz at typical (ladder bench at code 0, tt, commit 758f803, schematic). A rising edge of start, sampled by clk, begins a search. Each of the four bits takes 12 reference periods: 2 to discharge the replica capacitor, 8 to charge it through the replica resistor from vref, 1 to compare the replica voltage with a fixed fraction of vref, and 1 to update the trial code. done rises 48 periods (2.0 us) after start, and the held code on code<3:0> then drives every bank. The code stays until the next start or reset.

The comparator decides whether the replica's RC is below the target t/RC near 1 at the end of the 333 ns window. The replica's fixed capacitance is C0 - dC/2, less the comparator's input, so that the search rounds to the nearest code. The filter banks are 0.9% larger than the replica's copy, which centres the tuned cutoff at typical against the op-amps' gain at 4 MHz and the parasitics.

## Performance

All rows below come from `signoff run signoff/lpf.toml` at commit 1abe373, on the schematic. Rows with mismatch ran 10 fixed seeds at each of tt, slow (ss, 1.08 V, 125 C, passives wcs) and fast (ff, 1.32 V, -40 C, passives bcs).

| Quantity | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| -3 dB cutoff error after tuning | within ±5% | -0.01% | +1.28% at slow | tune |
| Stopband, least attenuation 8 to 20 MHz | at least 24 dB | 29.4 dB | 29.15 dB at slow | ac |
| Passband peaking below 3.6 MHz | at most 0.6 dB | 0.13 dB | 0.22 dB at slow | ac |
| DC gain | | -0.27 dB | | tune |
| IM3, tones of 100 mV peak at 1 and 1.2 MHz | at most -60 dBc | -84.8 dBc | -78.3 dBc at slow | im3 |
| Input-referred noise at 1 MHz | at most 60 nV/rtHz | 33.2 nV/rtHz | | noise |
| Differential loop phase margin, each op-amp in the filter | at least 50 deg | 64.6 deg | 60.8 deg at fast | stability |
| Common-mode loop phase margin, each op-amp in the filter | at least 50 deg | 55.5 deg | 52.5 deg at slow | stability |
| Supply power, tuning loop running | at most 4.5 mW | 3.41 mW | | power |
| Output common-mode error after a 5 us supply ramp | at most 50 mV | 10.5 mV | 31.4 mV at slow | startup |
| Search time, start to done | 60 periods | 48.6 periods (2.03 us) | | tune |

The noise figure is an estimate from .noise, because the tuning loop is clocked and ngspice has no periodic noise analysis. The loop is idle after done, so its clock does not reach the filter in use.

## Tuning over corners and crossings

Each run below is the tune bench without mismatch. The first three come from the sign-off run at commit 1abe373. The crossings come from `make crossing` (`benches/crossing.toml`) at commit 758f803, whose circuits are those of 1abe373.

| Corner | Process, vdd, temperature, passives | Code | Cutoff error | Stopband | Peaking |
|---|---|---|---|---|---|
| tt | tt, 1.2 V, 25 C, typical | 7 | -0.01% | 29.4 dB | 0.13 dB |
| slow | ss, 1.08 V, 125 C, wcs | 1 | +1.28% | 29.2 dB | 0.22 dB |
| fast | ff, 1.32 V, -40 C, bcs | 14 | +0.59% | 29.5 dB | 0.03 dB |
| slow_cold | ss, 1.08 V, -40 C, wcs | 2 | -0.06% | 29.5 dB | 0.14 dB |
| fast_hot_low | ff, 1.08 V, 125 C, bcs | 13 | +0.03% | 29.1 dB | 0.13 dB |
| slow_fast_passives | ss, 1.08 V, 125 C, bcs | 13 | +1.17% | 29.1 dB | 0.19 dB |
| fast_slow_passives | ff, 1.32 V, -40 C, wcs | 2 | -1.63% | 29.5 dB | 0.00 dB |
| slow_passives_70c | tt, 1.2 V, 70 C, wcs | 1 | +2.06% | 29.3 dB | 0.14 dB |

The slow_passives_70c run is the case of design review R2 (RC factor near 1.22). At slow_cold the bank switches keep 238 mV of overdrive, and R_on C of each bit is at most 0.135 ns against 0.2 ns (bank_switch bench, same run).

The tune bench also reads the replica node's capacitance at codes 0, 7 and 15 beside a filter bank's (design review R4). At tt the replica is 5299, 6909 and 8750 fF against 5524, 7154 and 9016 fF for the bank, a nearly constant offset of -225 to -266 fF: dC/2, the 0.9% pre-distortion and the comparator's input. The node sits at its rest level in this reading, not at the threshold.

![Tuned response at three corners](plots/response_corners.png)

The plot is made and written by `make plots` (tune bench at tt, slow and fast, no mismatch, schematic, commit 1abe373).

## Start-up

You can ramp the supply, ibias and vref together from 0 V. The startup bench ramps all three over 5 us, with the input common mode at 0.30 of the ramping supply, then releases rst_n and starts a search. The startup_latched bench starts from the state in which the first cut latched, with every op-amp output at vdd - 70 mV and the op-amp inputs at 0.68 vdd, and holds the input common mode at the supply for the first microsecond. In both, done rises and the filter returns to its common mode. The runs below are `signoff sim signoff/lpf.toml startup startup_latched` at commit ed17681, on the schematic.

| Bench | Corner | Code | Output common mode at start | Output common mode with the input at the supply | Output common-mode error at the end |
|---|---|---|---|---|---|
| startup | tt | 7 | | | 10.5 mV |
| startup | slow | 1 | | | 31.4 mV |
| startup | fast | 14 | | | 5.8 mV |
| startup_latched | tt | 7 | 1130 mV | 696 mV | 10.5 mV |
| startup_latched | slow | 1 | 1010 mV | 645 mV | 31.4 mV |
| startup_latched | fast | 14 | 1250 mV | 684 mV | 5.8 mV |

The limit on the error is 50 mV, in the row startup and in the row startup_latched of the project's own configuration.

## Reference impedance

You drive vref through the port's 100 ohm. Each further 100 ohm of reference impedance raises the tuned cutoff by about 0.15%. From 100 to 580 ohm the replica's margin at the last decision falls from 3.00 to 0.84 mV at tt (tuner bench, `signoff sim signoff/lpf.toml tuner --corner tt --at reference_resistance=100,580`, commit 5549cf9, schematic), which is 0.73% of RC at the planned slope of 2.94 mV for each 1%. The threshold divider loads vref too, so the error is below the 0.21% for each 100 ohm that the replica's 48 kohm alone would give. The code stays 7 at tt in both runs, so the tuned cutoff there moves only where a code boundary is crossed.

## Crossings

`make crossing` runs every block bench and the tune, stability, startup and startup_latched benches once at each crossing of `benches/crossing.toml`, two runs at a time, and prints one table of every figure. The crossings slow_cold_cm_low and slow_cold_cm_high are slow_cold with the input common mode 50 mV below and above 0.40 vdd. The table below keeps the main figures of that run, made by `python3 benches/figures.py crossing build/crossing/spec --keep ...` from the run at commit 5549cf9, on the schematic. The ladder bench holds code 7, so its cutoff and stopband are those of an untuned filter.

| Bench | Crossing | Figures |
|---|---|---|
| opamp | slow_cold | tail_headroom_mv 16.16, dc_gain_db 60.92, inv_a_real_pct 0.2595, gbw_mhz 574.7, pm_deg 61.46, cm_pm_deg 93.29 |
| opamp | fast_hot_low | tail_headroom_mv 122.5, dc_gain_db 40.57, inv_a_real_pct -0.5764, gbw_mhz 243.8, pm_deg 58.97, cm_pm_deg 62.12 |
| opamp | slow_fast_passives | tail_headroom_mv 29.92, dc_gain_db 51.5, inv_a_real_pct 0.1082, gbw_mhz 236.4, pm_deg 58.8, cm_pm_deg 74.43 |
| opamp | fast_slow_passives | tail_headroom_mv 239.6, dc_gain_db 58.63, inv_a_real_pct 0.2035, gbw_mhz 615.6, pm_deg 55.44, cm_pm_deg 72.38 |
| opamp | slow_passives_70c | tail_headroom_mv 127.3, dc_gain_db 53.51, inv_a_real_pct 0.2584, gbw_mhz 395.6, pm_deg 66.68, cm_pm_deg 69.91 |
| opamp | slow_cold_cm_low | tail_headroom_mv 16.16, dc_gain_db 60.92, inv_a_real_pct 0.2595, gbw_mhz 574.7, pm_deg 61.46, cm_pm_deg 93.29 |
| opamp | slow_cold_cm_high | tail_headroom_mv 16.16, dc_gain_db 60.92, inv_a_real_pct 0.2595, gbw_mhz 574.7, pm_deg 61.46, cm_pm_deg 93.29 |
| comparator_offset | slow_cold | offset_mv -0.0937 |
| comparator_offset | fast_hot_low | offset_mv -0.2689 |
| comparator_offset | slow_fast_passives | offset_mv -0.172 |
| comparator_offset | fast_slow_passives | offset_mv -0.2246 |
| comparator_offset | slow_passives_70c | offset_mv -0.2015 |
| comparator_offset | slow_cold_cm_low | offset_mv -0.0937 |
| comparator_offset | slow_cold_cm_high | offset_mv -0.0937 |
| bank_switch | slow_cold | overdrive_bit0_mv 237.7, ron_c_bit0_ns 0.1348 |
| bank_switch | fast_hot_low | overdrive_bit0_mv 436.3, ron_c_bit0_ns 0.1272 |
| bank_switch | slow_fast_passives | overdrive_bit0_mv 344.9, ron_c_bit0_ns 0.1741 |
| bank_switch | fast_slow_passives | overdrive_bit0_mv 463.8, ron_c_bit0_ns 0.05629 |
| bank_switch | slow_passives_70c | overdrive_bit0_mv 418.6, ron_c_bit0_ns 0.1227 |
| bank_switch | slow_cold_cm_low | overdrive_bit0_mv 237.7, ron_c_bit0_ns 0.1348 |
| bank_switch | slow_cold_cm_high | overdrive_bit0_mv 237.7, ron_c_bit0_ns 0.1348 |
| replica_capacitance | slow_cold | difference_code7_ff -180.2 |
| replica_capacitance | fast_hot_low | difference_code7_ff 93.25 |
| replica_capacitance | slow_fast_passives | difference_code7_ff -172.1 |
| replica_capacitance | fast_slow_passives | difference_code7_ff -166.5 |
| replica_capacitance | slow_passives_70c | difference_code7_ff -81.23 |
| replica_capacitance | slow_cold_cm_low | difference_code7_ff -180.2 |
| replica_capacitance | slow_cold_cm_high | difference_code7_ff -180.2 |
| ladder | slow_cold | fc_mhz 3.337, dc_gain_db -0.2213, peaking_db 0.1034, stopband_db 29.57 |
| ladder | fast_hot_low | fc_mhz 4.8, dc_gain_db -0.4651, peaking_db 0.1672, stopband_db 23.45 |
| ladder | slow_fast_passives | fc_mhz 4.857, dc_gain_db -0.3015, peaking_db 0.2448, stopband_db 23.2 |
| ladder | fast_slow_passives | fc_mhz 3.313, dc_gain_db -0.223, peaking_db 0, stopband_db 29.65 |
| ladder | slow_passives_70c | fc_mhz 3.274, dc_gain_db -0.2437, peaking_db 0.09842, stopband_db 29.47 |
| ladder | slow_cold_cm_low | fc_mhz 3.337, dc_gain_db -0.2229, peaking_db 0.104, stopband_db 29.57 |
| ladder | slow_cold_cm_high | fc_mhz 3.337, dc_gain_db -0.2196, peaking_db 0.1025, stopband_db 29.57 |
| tuner | slow_cold | code 2, margin_last_mv -6.424 |
| tuner | fast_hot_low | code 13, margin_last_mv 3.77 |
| tuner | slow_fast_passives | code 13, margin_last_mv 5.492 |
| tuner | fast_slow_passives | code 2, margin_last_mv -10.19 |
| tuner | slow_passives_70c | code 1, margin_last_mv 9.943 |
| tuner | slow_cold_cm_low | code 2, margin_last_mv -6.424 |
| tuner | slow_cold_cm_high | code 2, margin_last_mv -6.424 |
| tune | slow_cold | code 2, gate_errors 0, difference_code7_ff -351.1, fc_mhz 3.998, fc_error_pct -0.06221, dc_gain_db -0.2243, peaking_db 0.136, stopband_db 29.47 |
| tune | fast_hot_low | code 13, gate_errors 0, difference_code7_ff 35.59, fc_mhz 4.001, fc_error_pct 0.02489, dc_gain_db -0.4781, peaking_db 0.1284, stopband_db 29.15 |
| tune | slow_fast_passives | code 13, gate_errors 0, difference_code7_ff -254.2, fc_mhz 4.047, fc_error_pct 1.163, dc_gain_db -0.3085, peaking_db 0.1903, stopband_db 29.09 |
| tune | fast_slow_passives | code 2, gate_errors 0, difference_code7_ff -319.2, fc_mhz 3.935, fc_error_pct -1.632, dc_gain_db -0.3163, peaking_db 0, stopband_db 29.51 |
| tune | slow_passives_70c | code 1, gate_errors 0, difference_code7_ff -93.63, fc_mhz 4.082, fc_error_pct 2.061, dc_gain_db -0.3024, peaking_db 0.1405, stopband_db 29.31 |
| tune | slow_cold_cm_low | code 2, gate_errors 0, difference_code7_ff -351.1, fc_mhz 3.998, fc_error_pct -0.06072, dc_gain_db -0.2251, peaking_db 0.1372, stopband_db 29.48 |
| tune | slow_cold_cm_high | code 2, gate_errors 0, difference_code7_ff -83.95, fc_mhz 3.998, fc_error_pct -0.05892, dc_gain_db -0.2209, peaking_db 0.1372, stopband_db 29.47 |
| stability | slow_cold | code 2, gate_errors 0, pm_deg 39.67, cm_pm_deg 55.83 |
| stability | fast_hot_low | code 13, gate_errors 0, pm_deg 60.7, cm_pm_deg 50.15 |
| stability | slow_fast_passives | code 13, gate_errors 0, pm_deg 59.39, cm_pm_deg 44.23 |
| stability | fast_slow_passives | code 2, gate_errors 0, pm_deg 9.738, cm_pm_deg 65.51 |
| stability | slow_passives_70c | code 1, gate_errors 0, pm_deg 69.09, cm_pm_deg 60.31 |
| stability | slow_cold_cm_low | code 2, gate_errors 0, pm_deg 41.22, cm_pm_deg 55.84 |
| stability | slow_cold_cm_high | code 2, gate_errors 0, pm_deg 37.97, cm_pm_deg 53.31 |
| startup | slow_cold | code 2, gate_errors 0, cm_error_mv 26.02 |
| startup | fast_hot_low | code 13, gate_errors 0, cm_error_mv 19.6 |
| startup | slow_fast_passives | code 13, gate_errors 0, cm_error_mv 31.37 |
| startup | fast_slow_passives | code 2, gate_errors 0, cm_error_mv 5.785 |
| startup | slow_passives_70c | code 1, gate_errors 0, cm_error_mv 12.39 |
| startup | slow_cold_cm_low | code 2, gate_errors 0, cm_error_mv 27.32 |
| startup | slow_cold_cm_high | code 2, gate_errors 10, cm_error_mv 26 |
| startup_latched | slow_cold | code 2, gate_errors 0, held_cm_mv 591.2, cm_error_mv 26.02 |
| startup_latched | fast_hot_low | code 13, gate_errors 0, held_cm_mv 582.8, cm_error_mv 19.6 |
| startup_latched | slow_fast_passives | code 13, gate_errors 0, held_cm_mv 645.3, cm_error_mv 31.37 |
| startup_latched | fast_slow_passives | code 2, gate_errors 0, held_cm_mv 683.6, cm_error_mv 5.803 |
| startup_latched | slow_passives_70c | code 1, gate_errors 0, held_cm_mv 687.4, cm_error_mv 12.41 |
| startup_latched | slow_cold_cm_low | code 2, gate_errors 0, held_cm_mv 590.6, cm_error_mv 27.32 |
| startup_latched | slow_cold_cm_high | code 2, gate_errors 0, held_cm_mv 591.4, cm_error_mv 26 |

The figures below miss a limit or a budget at a crossing.

| Bench | Crossing | Figure | Limit |
|---|---|---|---|
| stability | slow_cold, slow_cold_cm_low, slow_cold_cm_high | pm_deg 39.7, 41.2 and 38.0 deg, op-amp 2 | phase_margin, at least 50 deg |
| stability | fast_slow_passives | pm_deg 9.7 deg, op-amp 2 | phase_margin, at least 50 deg |
| stability | slow_fast_passives | cm_pm_deg 44.2 deg, op-amp 3 | cm_phase_margin, at least 50 deg |
| opamp | slow_cold and its two cases | tail_headroom_mv 16.2 mV | the plan's 50 mV |
| opamp | fast_hot_low, slow_fast_passives | gbw_mhz 244 and 236, inv_a_real_pct -0.58% at fast_hot_low | the plan's 300 MHz and 0.33% |
| startup | slow_cold_cm_high | gate_errors 10, at the operating point after the search | no row reads it on this bench |

The opamp, comparator_offset, bank_switch, replica_capacitance and tuner benches take no input common mode, so their slow_cold_cm_low and slow_cold_cm_high figures equal slow_cold's. Every filter bench reaches done, and the tuned cutoff, stopband and peaking meet their limits at every crossing. At slow_cold_cm_high the startup bench's operating point after the search fell back to a transient operating point with the code lines low, while the search itself held code 2.

## Current budget

| Block | Current at tt | Run |
|---|---|---|
| Each op-amp | 0.84 mA | opamp bench, tt, commit 758f803 |
| Tuning loop, analog part, during the search | 31.6 uA | tuner bench, tt, commit 758f803 |
| Whole filter, tuning loop running | 2.84 mA (3.41 mW) | power bench, tt, commit 1abe373 |

The SAR logic's switching power is not seen in co-simulation and is not included.

## Area

The passive area is summed from the netlists by `sizing/area.py` (run by `make sizing` on the netlists of commit 79878b1), with 24% for MIM enclosure and spacing and an estimated 50% for rppd heads and spacing. Only the op-amp is drawn (see Op-amp layout).

| Part | Area |
|---|---|
| Banks, C2 banks, replica, threshold, vcm divider and unit resistors | 0.064 mm2 |
| Passives inside the three op-amps | 0.020 mm2 |

The first row is 6% over the plan's 0.06 mm2. The unit resistor is 2 um wide for matching, which doubles the plan's resistor area, and the threshold decoupling and the vcm bypass add about 3 pF that the plan did not hold.

## Run time

Every filter bench spends almost all of its time in the tuning transient. In the tune bench at tt (commit bea894e, schematic, ngspice's own count) the transient took 98.2 s of 102 s of CPU time, with 10801 accepted time points. The operating point took 0.9 s, the 1041-point response sweep 2.6 s and the replica reading 1 s, so the sweep keeps its 400 points a decade.

The tuning transient now stops at 2.65 us instead of 2.9 us, which still holds the 60 reference periods after start, and takes a maximum step of 2 ns instead of 0.5 ns. The clock edges and the logic still force fine steps where the search decides. Its checks are unchanged. The table gives each figure before (commit bea894e) and after (commit 3474c1f for tune, 20ee618 for the others, with the same tuning run), from `signoff sim signoff/lpf.toml BENCH --corner CORNER --samples 0` on the schematic.

| Figure | Bench | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| code | tune | 7 | 7 | 1 | 1 | 14 | 14 |
| fc_error_pct | tune | -0.0140 | -0.0140 | +1.2752 | +1.2752 | +0.5875 | +0.5875 |
| stopband_db | tune | 29.384 | 29.384 | 29.171 | 29.171 | 29.526 | 29.526 |
| peaking_db | tune | 0.1291 | 0.1291 | 0.2208 | 0.2208 | 0.0270 | 0.0270 |
| t_done_ns | tune | 2025.7 | 2026.0 | 2025.7 | 2025.9 | 2025.9 | 2025.8 |
| total_mw | power | 3.3443 | 3.3444 | | | | |
| input_nv | noise | 33.141 | 33.141 | | | | |
| stopband_db | ac | 29.384 | 29.384 | | | | |
| im3_dbc | im3 | -86.93 | unchanged deck | -78.26 | unchanged deck | -81.59 | unchanged deck |

The power, noise and ac benches ran at tt only after the change, because their rows are at tt or their figures are those of the tune bench. Stability and startup were not rerun.

The IM3 bench keeps its own transient of 9.7 us with a 0.25 ns step (-86.93 dBc at tt, -78.26 dBc at slow, commit bea894e). A second transient with the held code, started from its operating point with a 2 us settling and the 5 us window, read -94.04 dBc at tt with a 2 ns step and -94.45 dBc with 0.5 ns. The step is not what moves it: the figure depends on how long after the search's last code change the window starts, so that bench was not changed.

CPU time of one run at tt on this machine, `/usr/bin/time` around `signoff sim`, schematic. The machine was shared, so the same run varies by about 20%.

| Bench | Before, bea894e | After | Transient stop and step after |
|---|---|---|---|
| tune | 112.9 s | 76.6 s | 2.65 us, 2 ns |
| ac | 74.0 s | 63.4 s | 2.65 us, 2 ns |
| noise | 99.6 s | 58.6 s | 2.65 us, 2 ns |
| power | 105.7 s | 67.2 s | 2.65 us, 2 ns |
| im3 | 369.1 s | unchanged | 9.7 us, 0.25 ns |
| stability | 105.2 s | not run | 2.65 us, 2 ns |

The same tune run without sign-off's wrapper (ngspice alone on the run's deck) took 102 s before and 79.5 s after, with 10801 and 6653 accepted time points. The runs here are about 2.55 times slower than in CI (tune 44 s and im3 145 s there).

### Sign-off time in CI

`signoff run` uses every core it may run on unless you give `-j`, and one ngspice run takes one core, so CI runs 8 at once. Rows that share a bench and corner share their runs, which gives 149 filter runs: tune 33 plus 2 for the planted faults, ac 30, im3 31, noise 10, stability 30, power 10 and startup 3.

| Estimate, CI seconds | Before | After |
|---|---|---|
| CPU time of the filter runs | 9140 | 7820 |
| Over 8 cores | 1140 (19 min) | 980 (16 min) |

The per-run times are this machine's divided by 2.55. Startup is counted at 67 s, a run cut off at that point, and stability after the change is estimated at 12 s less, as the other benches. The spec group took 22 min in CI against 19 min estimated here, because the last im3 runs end alone. With that tail, CI should go from 28 to about 25 min. The im3 runs now hold 57% of the CPU time, so its transient is the next thing to size.
## Op-amp layout

The op-amp is drawn by `layout/opamp.py`, which reads every device size from `cells/opamp.spice` and `cells/unit_res.spice`, draws each device with the kit's PCells, and places and wires them from those sizes. You rebuild it with `make layout`, which writes `build/gds/opamp.gds` and the picture below. After a resize in the schematic, rerun `make layout` and `signoff run signoff/opamp.toml`.

The transistors stand in one column on the left, from the bottom up:

| Rows | Well and ring | Arrangement |
|---|---|---|
| Bias mirror, main and CMFB tails, output current sources | NWell on vdd, ntap ring | three rows of 3 um fingers on one gate line, outp and outn sources alternating |
| Input pair and start-up clamp | NWell on tail, ntap ring | two rows in common centroid (ABBAAB over BAABBA), the clamp pair beside |
| CMFB error pair | NWell on ctail, ntap ring | mirrored side by side |
| First-stage loads with the CMFB diodes, output drivers with the cross-coupled pair | substrate, ptap ring on vss | loads interdigitated with the diodes at the ends, drivers in ABBA order with the cross-coupled pair side by side in the middle |

Every row ends in two dummy fingers on its source net. The Miller and sensing capacitors lie over the transistor column, the p side on the left and the n side on the right: CC11 and CC12 at the top, CC21 and CC22 below, the two sensing capacitors at the bottom. The resistors stand in one row on the right inside a ptap ring, mirrored about the shared R2: the p side's four unit resistors, Rz1 and R11, then R2, then R12, Rz2 and the n side's unit resistors. A channel of Metal4 spines, one for each net, joins the Metal3 rails over the transistor rows and the Metal5 rails of the capacitors and resistors. The two sides' nets sit at the two ends of the channel and of each row's rails, which keeps the extracted coupling between x1 and x2 at 4.7 fF (opamp bench netlist, fast, commit 1110b5b) against 54.7 fF with the rails in name order (commit bec5711). Every port is labelled on its spine in the top cell, and the substrate has one ground, vss.

| Port | Label |
|---|---|
| inp, inn, outp, outn, vcm, cms, cmg, ib, vdd, vss | Metal4 (50/25), at the top of the net's spine |

All results below come from `signoff run signoff/opamp.toml` at commit 5f55f83, whose row is simulated on the netlist that Magic extracted (capacitance only). The schematic column is the same bench with `--schematic` at the same commit.

| Item | Result |
|---|---|
| Drawn area | 127.6 by 108.8 um, 13,881 um2 |
| DRC, the kit's KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match |
| Extracted wiring capacitance | 997 fF |
| Planted fault, CC11 with its plates reversed | caught by LVS |

| Corner | Phase margin, extracted | Phase margin, schematic |
|---|---|---|
| tt | 59.6 deg | 62.3 deg |
| slow | 64.4 deg | 67.4 deg |
| fast | 53.3 deg | 55.3 deg |

The limit is 50 degrees at every corner (opamp bench, op-amp alone in the heaviest lossy integrator with its next stage as load).

![Op-amp layout](plots/opamp_layout.png)

The picture is drawn from the GDS by KLayout and written by `make layout` (commit 5f55f83).

## Behavioural model

`model/lpf3.va` is a Verilog-A model of the filter section for fast system runs. It writes the leapfrog section's three state equations with ddt(), in differential quantities, and reads the held code from four inputs through a smooth step around vdd/2. Each op-amp is its fitted DC gain and two poles, followed by a soft output limit (vlimit tanh) for intermodulation. The common mode is ideal, and the capacitance of wires, junctions and op-amp inputs at the virtual grounds is left out. You compile it with `make model`, which writes `build/model/lpf3.osdi`, and every run of `signoff/lpf.toml` loads it through `[spice] osdi`.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, through R/2 into integrator 1 as on the chip |
| outp, outn | output | vcm plus and minus half the output, ideal sources |
| vcm | input | common mode of the virtual grounds and outputs; the input current returns here |
| code0 to code3 | input | held code, each bit read as 1 above vdd/2 |
| vdd, vss | input | supply, for the code threshold only |

| Parameter | Meaning | Fitted from |
|---|---|---|
| r_unit | unit resistor | unit_res at its operating point, 100 mV across it |
| c13_fixed, c13_unit, l2_fixed, l2_unit, c2_fixed, c2_unit | C0 and dC of each bank | each bank's capacitance at 4 MHz at all 16 codes, by a straight-line fit |
| c_cross2 | capacitance across integrator 2's virtual grounds | the section's own cross capacitors at 4 MHz |
| gain_dc, pole1_hz, pole2_hz | op-amp's DC gain and two poles | the extracted op-amp's output over input in the heaviest lossy integrator, gain at 10 kHz, poles fitted from 2 to 8 MHz |
| v_limit | op-amp's soft output limit | the op-amp's transfer over 0.4 V of differential output (records only) |
| v_smooth | width of the code inputs' step | fixed at 20 mV |

An instance is a line such as `nfilter inp inn outp outn vcm code0 code1 code2 code3 vdd 0 fitted`, with `.model fitted lpf3_model` and the parameters. The model bench writes one at each corner in its run folder (`parameters.txt`).

### Model bench

The model bench (`benches/model.sh`, run by `signoff sim signoff/lpf.toml model`) simulates the blocks at the corner through the configured netlist, with the op-amp extracted, fits the parameters, and runs the model and the transistor filter at every code with the same port load. It prints fc_error_pct, the largest cutoff difference over the 16 codes, so that the code which the loop chooses is among them without a tuning search. It also prints the model's own cutoff, peaking and stopband at its code nearest 4 MHz, which the row model_cutoff of the project's own holds within the specification's ±5%. One corner takes about 16 s of CPU time on this machine.

The runs below are `make model-records` (the corners part, `--out build/model-records/corners`) at commit e58a5c4. The model column comes from the model fitted at that corner, and the transistor column from the same bench's filter deck, with the extracted op-amp and the banks, resistors and bias from the schematic, at the same code.

| Corner | fc_error_pct, worst code | Model's code nearest 4 MHz | Model cutoff | Transistor cutoff, same code | Model peaking, transistors | Model stopband, transistors |
|---|---|---|---|---|---|---|
| tt | 0.64% (code 1) | 7 | 3.994 MHz | 4.018 MHz | 0.18, 0.18 dB | 29.9, 29.4 dB |
| slow | 0.87% (code 0) | 1 | 4.043 MHz | 4.078 MHz | 0.31, 0.31 dB | 29.9, 29.2 dB |
| fast | 0.47% (code 15) | 14 | 4.034 MHz | 4.046 MHz | 0.12, 0.09 dB | 29.9, 29.6 dB |

The limit of model_agreement is 3%. The model's code nearest 4 MHz is the code that the loop chose in the tune bench at each of the three corners (7, 1 and 14).

| Fitted parameter | tt | slow | fast |
|---|---|---|---|
| r_unit | 7.999 kohm | 8.975 kohm | 7.138 kohm |
| c13_fixed, c13_unit | 5.522 pF, 232.9 fF | 6.073 pF, 256.1 fF | 4.971 pF, 209.9 fF |
| l2_fixed, l2_unit | 5.226 pF, 220.4 fF | 5.747 pF, 242.3 fF | 4.705 pF, 198.6 fF |
| c2_fixed, c2_unit | 647.0 fF, 27.51 fF | 711.5 fF, 30.14 fF | 585.5 fF, 24.79 fF |
| c_cross2 | 2.005 pF | 2.206 pF | 1.805 pF |
| gain_dc | 650 | 387 | 852 |
| pole1_hz, pole2_hz | 0.648, 11.3 MHz | 0.694, 10.4 MHz | 0.705, 12.8 MHz |
| op-amp fit, worst magnitude error from 2 to 8 MHz | 5.4% | 6.2% | 4.3% |

No bank strays more than 1.3 fF from its straight line at any code.

### Response at every code

Cutoff of the model and of the transistors at each code, from the same run.

| Code | tt model | tt transistors | slow model | slow transistors | fast model | fast transistors |
|---|---|---|---|---|---|---|
| 0 | 5.211 MHz | 5.244 MHz | 4.220 MHz | 4.258 MHz | 6.483 MHz | 6.495 MHz |
| 1 | 4.992 MHz | 5.024 MHz | 4.043 MHz | 4.078 MHz | 6.212 MHz | 6.232 MHz |
| 2 | 4.792 MHz | 4.822 MHz | 3.880 MHz | 3.913 MHz | 5.964 MHz | 5.979 MHz |
| 3 | 4.608 MHz | 4.636 MHz | 3.731 MHz | 3.762 MHz | 5.733 MHz | 5.756 MHz |
| 4 | 4.437 MHz | 4.463 MHz | 3.593 MHz | 3.621 MHz | 5.521 MHz | 5.532 MHz |
| 5 | 4.278 MHz | 4.304 MHz | 3.464 MHz | 3.491 MHz | 5.325 MHz | 5.342 MHz |
| 6 | 4.131 MHz | 4.155 MHz | 3.345 MHz | 3.370 MHz | 5.141 MHz | 5.156 MHz |
| 7 | 3.994 MHz | 4.018 MHz | 3.233 MHz | 3.258 MHz | 4.970 MHz | 4.992 MHz |
| 8 | 3.865 MHz | 3.886 MHz | 3.129 MHz | 3.151 MHz | 4.810 MHz | 4.817 MHz |
| 9 | 3.745 MHz | 3.766 MHz | 3.032 MHz | 3.053 MHz | 4.660 MHz | 4.674 MHz |
| 10 | 3.632 MHz | 3.651 MHz | 2.940 MHz | 2.960 MHz | 4.521 MHz | 4.531 MHz |
| 11 | 3.526 MHz | 3.544 MHz | 2.854 MHz | 2.873 MHz | 4.388 MHz | 4.406 MHz |
| 12 | 3.426 MHz | 3.443 MHz | 2.773 MHz | 2.791 MHz | 4.262 MHz | 4.270 MHz |
| 13 | 3.331 MHz | 3.349 MHz | 2.696 MHz | 2.714 MHz | 4.145 MHz | 4.159 MHz |
| 14 | 3.241 MHz | 3.258 MHz | 2.623 MHz | 2.640 MHz | 4.034 MHz | 4.046 MHz |
| 15 | 3.156 MHz | 3.173 MHz | 2.555 MHz | 2.571 MHz | 3.929 MHz | 3.947 MHz |

### Cutoff drift after a tune at 25 C

The search runs once, and rppd moves with temperature while cap_cmim does not (design review F10). The runs below hold code 7, the code nearest 4 MHz at 25 C, from -40 to 125 C at tt and 1.2 V: `make model-records` (the drift part, `--at temp=...`, `--out build/model-records/drift`) at commit e58a5c4. Both columns of drift come from the same bench, the model refitted to its blocks at each temperature and the transistor filter at code 7.

| Temperature | Model cutoff | Error from 4 MHz | Drift from 25 C, model | Drift from 25 C, transistors | Model code nearest 4 MHz there |
|---|---|---|---|---|---|
| -40 C | 4.0281 MHz | +0.70% | +0.86% | +0.74% | 7 |
| -15 C | 4.0169 MHz | +0.42% | +0.58% | +0.50% | 7 |
| 0 C | 4.0088 MHz | +0.22% | +0.38% | +0.33% | 7 |
| 25 C | 3.9937 MHz | -0.16% | +0.00% | +0.00% | 7 |
| 50 C | 3.9763 MHz | -0.59% | -0.43% | -0.40% | 7 |
| 75 C | 3.9565 MHz | -1.09% | -0.93% | -0.86% | 7 |
| 100 C | 3.9335 MHz | -1.66% | -1.51% | -1.39% | 7 |
| 125 C | 3.9017 MHz | -2.46% | -2.30% | -2.04% | 6 |

From a tune at 25 C the cutoff moves +0.86% at -40 C and -2.30% at 125 C on the model (+0.74% and -2.04% on the transistors). The slope grows with temperature: the 50 C from 75 to 125 C move the model's cutoff 1.38%. So run a search after each power-up, and again whenever the die temperature has moved more than 50 C since the last search. Between searches the drift then stays within 1.4%, and with the worst tuned error recorded on this page (+2.06% at slow_passives_70c) the cutoff stays within 3.5% of 4 MHz. These runs cover tt alone; the drift at the slow and fast corners was not run.

### IM3 against tone amplitude

`make model-im3` (also the last step of `make model-records`) fits the op-amp's soft output limit to its transfer over 0.4 V of differential output at tt (1.39 V, with a DC gain of 649), runs the model with tones of 1 and 1.2 MHz at its code nearest 4 MHz (7), and runs the im3 bench on the transistors at the tone amplitudes listed. Both take the worse third-order product over the last 5 us of a 7 us transient (9.7 us with the search on the transistors), and the model runs again with its limit raised to 1 MV, which gives the numerical floor of its transient. The model line comes from commit 4b295f2. The transistor points come from the im3 bench with the extracted op-amp, at commit c78ac89 (50 to 400 mV) and c05450a (25 mV), whose circuits and im3 bench are the same.

| Tone amplitude, each | Model | Model's floor | Transistors |
|---|---|---|---|
| 25 mV | -119.2 dBc | -177.6 dBc | -110.2 dBc |
| 50 mV | -107.1 dBc | -177.7 dBc | -102.3 dBc |
| 100 mV | -95.0 dBc | -177.6 dBc | -90.1 dBc |
| 200 mV | -82.6 dBc | -177.6 dBc | -81.0 dBc |
| 400 mV | -69.1 dBc | -177.7 dBc | -31.7 dBc |

| Step | Model slope | Transistor slope |
|---|---|---|
| 25 to 50 mV | 2.00 dB per dB | 1.31 dB per dB |
| 50 to 100 mV | 2.01 dB per dB | 2.03 dB per dB |
| 100 to 200 mV | 2.06 dB per dB | 1.50 dB per dB |
| 200 to 400 mV | 2.25 dB per dB | 8.20 dB per dB |

![IM3 against tone amplitude, model line and transistor points](plots/model_im3.png)

The plot is written by `make model-im3` from the runs above. The model's transient floor lies near -178 dBc, so every model figure is its limit's own. The transistors follow the model's slope of 2 from 50 to 100 mV. The step from 25 to 50 mV rises by 1.3 dB per dB, which a floor of the transistor transient near -112 dBc at 25 mV would give, and from 100 to 200 mV by 1.5 dB per dB. With 400 mV tones the outputs swing 0.8 V peak differential and clip, which the model's tanh limit does not.

The first cut's sign-off (commit 1abe373, schematic, op-amp from its schematic and vcm at its earlier level) read -84.8 dBc at 100 mV. The transistor points here are of the present design with the extracted op-amp.

### What the model misses

| Miss | Size | Cause, as far as these runs show |
|---|---|---|
| Cutoff below the transistors' at every code | 0.3 to 0.9%, within the 3% of model_agreement | the capacitance at the virtual grounds and the op-amp's 4 to 6% fit error from 2 to 8 MHz, both left out or approximate |
| Stopband deeper than the transistors' | 0.3 to 0.6 dB at the nearest code | not traced |
| IM3 below the transistors' | 4.8 to 4.9 dB at 50 and 100 mV, 1.6 dB at 200 mV | the limit is fitted to the op-amp's DC transfer alone, so distortion at 1 MHz and in other blocks is not in it |
| No hard output swing | 37 dB at 400 mV | the outputs clip on the transistors |
| Drift at slow and fast | not run | the drift runs cover tt |

The planted fault bank_c13_fixed_units_lost was run with `signoff sim signoff/lpf.toml model --corner tt,slow,fast` on a patched copy of commit 701090b, not through the faults check of a whole `signoff run`. The bench read a C0 of 3.659, 4.025 and 3.294 pF for that bank at tt, slow and fast, model_agreement stayed within 0.55 to 1.16%, and model_cutoff read -1.16% at tt (code 10), -0.14% at slow (code 4) and +5.64% at fast (code 15), which fails the row at fast.

## Special cases

| Case | Behaviour |
|---|---|
| start while a search runs | ignored until done |
| done does not rise | every bench fails after 60 reference periods |
| an unknown code bit | the logic outputs drive it at vdd/2, and every bench fails |
| a bank gate that disagrees with the held code | the bench prints the count as gate_errors and analyses with the levels the banks really see, and the row gate_levels fails at any count above 0 |
| power-up with the op-amp outputs latched near vdd | the filter returns to its common mode, and the search runs as usual (startup_latched bench) |
