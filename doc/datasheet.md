# Datasheet of the self-tuned 4 MHz elliptic low-pass filter

The filter is a fully differential third-order elliptic active-RC section on IHP SG13G2, with 0.1 dB of passband ripple, a transmission zero near 8.4 MHz and a -3 dB cutoff of 4 MHz. It simulates a doubly terminated LC ladder with three leapfrog integrators (the CMMB elliptic filter paper, Section 2). Every integrator capacitor and both C2 coupling capacitors are 4-bit binary cap_cmim banks, C = C0 + n dC, with dC at 3.25% and C0 at 0.772 of the value at code 7. A tuning loop sets the code from an RC replica and the 24 MHz reference clock after each start.

Every figure on this page names the bench, corner and commit that made it. The figures come from the schematic, with the kit's junction areas and estimated wire loads, except in the section Op-amp layout, whose figures come from the extracted op-amp alone. No figure comes from a model yet.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -40 to 125 C |
| Input common mode | vcm (0.40 vdd), driven through 100 ohm a side |
| Load | 10 kohm between outp and outn, 1 pF a side |
| Bias current ibias | 10 uA into the pin |
| Tuning reference vref | 0.80 V |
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

## Special cases

| Case | Behaviour |
|---|---|
| start while a search runs | ignored until done |
| done does not rise | every bench fails after 60 reference periods |
| an unknown code bit | the logic outputs drive it at vdd/2, and every bench fails |
| a bank gate that disagrees with the held code | the bench prints the count as gate_errors and analyses with the levels the banks really see, so the figures show the fault; no row fails on the count alone |
