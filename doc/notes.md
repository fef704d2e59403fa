# Design notes

Each entry is a design failure met while building the first cut, with its cause and its fix. Figures are from the schematic at tt unless the entry names another corner.

## Op-amp

| Failure | Cause | Fix |
|---|---|---|
| The operating point latched with both outputs at 1.13 V and the inputs at 0.81 V. | A high input common mode starves the PMOS pair, and a fixed share of the NMOS load then holds the first-stage outputs low. | The CMFB drives the whole first-stage load, and two clamp transistors lift the first-stage outputs when the tail node nears vdd (after the CMMB elliptic filter paper, Section 3.2). |
| An 8-finger clamp with fixed loads still latched. | The tail is in triode in that state and cannot feed the clamp, and only about 80 mV separate "off in use" from "on when starved". | As above, with the whole load under CMFB. |
| The noise bench's op-amp latched at ss, -40 C. | With unity DC feedback the input common mode equals the output common mode. | The clamp. |
| DC gain was only 46 dB. | The sg13_lv NMOS has an Early voltage of about 2.4 V at 0.35 V of Vds, so the first stage gives about 30 dB. | A cross-coupled NMOS pair cancels about 65% of the first-stage output conductance. At L = 1 um its current did not track the output stage and the gain swung from 57 to 72 dB over corners, so it shares L = 0.25 um and Vgs with the output transistor (52 to 61 dB). |
| Phase margin was 37 degrees with Cc = 0.3 pF. | The second pole sat near 300 MHz, because the output carries about 3 pF. | Cc = 0.75 pF (CC1 = CC2 = 1.5 pF), Rz places the zero at the loop crossing. A larger Rz lowered the margin through the pole it makes with the first-stage node. |
| Input noise was 10.9 nV/rtHz with a 100 uA tail. | Too little input gm. | A 140 uA tail with a 144 um pair, 9.3 nV/rtHz. |
| The main tail kept 16 mV of Vds above Vdsat and the CMFB tail -48.7 mV at ss, -40 C, 1.08 V, and -9.0 mV and -50.4 mV with the input common mode 50 mV high (opamp bench, slow_cold crossing). | With vcm at 0.40 vdd, 0.65 V remain for the pair's VSG and the tail, and the CMFB pair ran at 2.5 times the main pair's current per square. | Attempts, each at slow_cold with the input 50 mV high: a 32 um CMFB pair at L = 0.5 um, CMFB tail -82 mV; a single 40 um finger at L = 1 um, -88 mV, because that finger reads 0.58 V of threshold against 0.44 V; vcm at vdd/3 with the CMFB pair in 8 um fingers, 49.1 mV; the same with a 192 um input pair, 64.2 mV but 49.0 degrees of margin at slow_cold; with a 120 uA tail as well, 64.6 mV but 49.3 degrees at fast. vcm at 0.30 vdd with the 32 um CMFB pair, 83.9 mV. Taken: vcm at 0.30 vdd and a 16 um CMFB pair in 8 um fingers (below), 81.6 mV at slow_cold and 89.8 mV at slow (opamp bench, commit 35aadbe, schematic). |
| The common-mode margin in the filter fell from 52.5 to 48.5 degrees at slow with the 32 um CMFB pair. | The wider pair raised the common-mode loop's crossing. | A 16 um CMFB pair and 0.3 pF across each sensing side, a zero at 16.5 MHz: 62.5 degrees at slow, 57.7 at fast, 59.6 at tt (stability bench, schematic). 0.2 pF gave 55.8 degrees with the 32 um pair and 60.9 with the 16 um pair at slow. |
| The first-stage NMOS loads keep -8.9 mV of Vds above Vdsat at ff, 125 C, 1.08 V (fast_hot_low crossing), and the DC gain falls to 41 dB there. | The first-stage outputs sit at the output driver's VGS, 0.233 V, and a load near weak inversion needs about 4 kT/q (137 mV at 125 C) plus its overdrive. The cross-coupled pair carries only 1.5 uA there, so the gain enhancement is lost. | Not mended. Attempts at fast_hot_low: loads twice as wide with the CMFB diodes, 31.1 mV; loads at L = 0.5 um, 29.7 mV; twice as wide with the output driver and cross-coupled pair at L = 0.3 um, 23.2 mV; four times as wide, 55.9 mV on the loads but 39.8 mV on another device and 39.5 degrees of common-mode margin; a 64 um output driver at 400 uA with a 0.5 um cross-coupled pair (attempt 2 of the budget attempts below), 63.4 mV but 46.1 degrees of common-mode margin in the filter at slow_fast_passives and 4.17 mW at tt. Listed in the pending list with its best figure. |
| Op-amp 2's differential loop margin inside the filter is 39.7 deg at slow_cold and 9.7 deg at fast_slow_passives (stability bench, make crossing). | Its loop crosses 0 dB at 520 to 770 MHz at cold with slow passives, three to four times higher than the other two op-amps'. | A 1 pF cap_cmim across integrator 2's virtual grounds on each side lowers its feedback factor (commit 88a0b50): 64.8 deg at fast_slow_passives and 67.2 deg at slow_cold (stability bench, make crossing at commit a9e7569, extracted op-amp). The gain margin there was 4.0 and 4.9 dB, on op-amp 1 (make crossing at commit 9b2c64d). With the reworked compensation (Attempts at the gain margin, below) op-amp 2 keeps 69.5 deg at fast_slow_passives and 68.8 deg at slow_cold, and the least gain margin there is 10.8 and 11.7 dB, on op-amp 1 (stability bench at every crossing, commit b6396f9, extracted op-amp). |
| The common-mode loop margin of op-amp 3 is 44.2 deg at slow_fast_passives. | Not analysed at the time. | The 0.3 pF across each sensing side (above): 50.6 deg there (stability bench, make crossing at commit a9e7569, extracted op-amp). That meets the 50 deg row but not the plan's 55, and stands in the pending list under opamp_budget. |
| IM3 at tt went from -73.3 dBc with tones of 300 mV peak to -61.2, -44.4 and -31.7 dBc at 330, 360 and 400 mV (im3 bench, extracted op-amp). | The filter clips. At 400 mV the differential output reaches 0.95 V peak with third-order products of 10 to 22 mV near 3 MHz, and with vcm at 0.36 V each output has less room below its common mode than above. | Not mended. The datasheet's dynamic range takes the -60 dBc level at that onset, 332 mV a tone (make merit, commit 64cad5d). |

### Attempts at the op-amp's budgets

The plan budgets the op-amp at 55 dB of DC gain, 300 MHz of loaded GBW, 0.33% of -Re(1/A) at 4 MHz, 9.7 nV/rtHz and 55 deg of margin, differential and common mode, at every corner. Before these attempts it had 51.7 dB, 210 MHz and 11.65 nV/rtHz at slow, and 50.6 deg of common-mode margin in the filter at slow_fast_passives. Each attempt below is a commit of `cells/opamp.spice` on the branch merged as op-amp budget attempts, run with the drawn op-amp extracted (opamp bench, stability bench; headroom bench on the schematic devices). The sizes in use stay those of the base.

| Attempt | Change | Reason |
|---|---|---|
| 1 (105ca35) | 180 uA tail, 182 um pair, 18-finger loads, 1.22 um cross-coupled pair, CC1 and CC2 at 1.9 pF | More gm1 for noise and GBW at slow, with Cc following gm1 so the crossing at fast stays |
| 2 (414f469), on 1 | 400 uA output sources, 64 um output driver, 0.5 um cross-coupled pair | A higher driver VGS is the loads' Vds, for their headroom and the gain at fast_hot_low |
| 3 (8d3740f), on 2 | 0.6 pF sensing capacitors | Common-mode margin through the sensing zero, 16.5 to 8.3 MHz |
| 4 (d88e41c), on 2 | 9 um CMFB pair | Less common-mode loop gain |
| 5 (bcea704), on 2 | 0.6 um cross-coupled pair | DC gain at tt and slow |

| Figure | Budget | Base | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| DC gain at slow | 55 dB | 51.7 | 52.5 | 50.2 | 50.2 | 50.2 | 53.7 |
| DC gain at fast_hot_low | 55 dB | 41.3 | 41.3 | 48.0 | 48.0 | 48.0 | 50.5 |
| Loaded GBW at slow | 300 MHz | 210 | 274 | 290 | 255 | 290 | 291 |
| Loaded GBW at slow_fast_passives | 300 MHz | 199 | 258 | 258 | 230 | 258 | 259 |
| -Re(1/A) at slow | 0.33% | 0.342 | 0.401 | 0.334 | 0.344 | 0.333 | 0.434 |
| Noise at slow | 9.7 nV/rtHz | 11.65 | 10.33 | 10.41 | 10.41 | 10.41 | 10.43 |
| Margin alone at fast | 55 deg | 52.5 | 52.3 | 53.9 | 53.7 | 53.9 | 53.5 |
| Headroom at fast_hot_low | 50 mV | -8.6 | -8.6 | 63.4 | 63.4 | 63.6 | 63.6 |
| Headroom at slow_cold | 50 mV | 65.4 | 65.3 | 64.0 | 64.0 | 45.5 | 63.7 |
| Common-mode margin in the filter at slow_fast_passives | 55 deg, row 50 | 50.6 | 47.2 | 46.1 | 47.4 | 48.2 | 46.4 |
| Common-mode margin in the filter at fast | 55 deg, row 50 | 56.6 | 54.2 | 53.5 | 53.7 | not run | 53.7 |
| Filter power at tt | row 4.5 mW | 3.44 | not run | 4.17 | not run | not run | not run |

No attempt meets every budget, and each one that mends the loads' headroom drops the filter's common-mode margin at slow_fast_passives below the 50 deg row. What the runs show about why the budgets fight at 1.08 V:
- Noise falls about as 1/I of the tail, so 9.7 nV/rtHz needs about 205 uA (extrapolated from attempt 1). The load current rises with the tail, and the common-mode loop's crossing rises with the CMFB pair's gm/ID times the load current over Cc: attempt 1 lost 3.4 deg there.
- Loaded GBW is 1.9 to 2 times higher at fast than at slow, so 300 MHz at slow means about 590 MHz at fast, where attempt 2 already keeps only 53.9 deg at 552 MHz, and attempt 2 already takes the filter to 4.17 mW.
- A higher DC gain moves the dominant pole down, so the phase at 4 MHz turns further past -90 deg and -Re(1/A) grows: from attempt 2 to 5, 50.2 to 53.7 dB and 0.334 to 0.434%.
- The cross-coupled pair's share of the loads' conductance swings over corners: at 0.7 um it gave 54 dB at fast_hot_low and 75.5 dB at fast, close to latching (schematic).
- The common-mode loop crosses near 40 MHz at slow_fast_passives with its phase falling from -117 to -134 deg between 10 and 40 MHz, so 55 deg needs about 8 dB less loop gain. The 0.6 pF sensing capacitors bought 1.2 deg for 35 MHz of GBW, and the 9 um CMFB pair bought 2.0 deg but left the CMFB tail 45.5 mV at slow_cold.

### Attempts at the gain margin

The signed-off op-amp left op-amp 1's differential loop in the filter 3.99 dB of gain margin at fast_slow_passives and 6.10 dB at fast (stability bench, commit dfa60cb, extracted op-amp). Above Rz's zero the loop gain stays flat at about beta gm1 (Rz - 1/gm2) up to the second pole, so Rz sets that stretch: with 1.25 kohm it lay between -1.3 and -2.7 dB from 300 to 565 MHz while the phase fell to -180 deg near 690 MHz. Each attempt below changes the split Miller network only. Attempts 1 to 7 ran on copies of the cell and were not committed; figures are from the opamp bench with the schematic op-amp unless the row names the stability bench, which simulates the op-amp extracted.

| Attempt | Change | Reason | Figures | Commit |
|---|---|---|---|---|
| 1 | Rz 705 ohm (l = 2.5 um) | A lower flat stretch | opamp bench at fast: gain margin 9.0 dB, phase margin 50.6 deg (schematic), 9.5 dB and 50.1 deg (extracted) | none |
| 2 | Rz 523 ohm (l = 1.8 um) | Lower still | 10.0 dB and 47.7 deg at fast | none |
| 3 | Rz 705 ohm, CC1 and CC2 2.17 pF (38 um) | A larger Cc lowers the crossing and buys the phase back | 9.9 dB and 64.0 deg at fast, but -Re(1/A) 0.52% at slow_cold against 0.25% before | none |
| 4 | Rz 523 ohm, R1 1.10 kohm, CC1 and CC2 1.94 pF (36 um) | Less Cc, with R1 at 4 um against -Re(1/A) | stability bench: 10.26 dB at fast_slow_passives, 11.87 dB at fast; op-amp 10,649 um2, over the plan's 10,000 | none |
| 5 | Rz 418 ohm, otherwise 4 | More gain margin | stability bench: 11.87 dB at fast_slow_passives; 10,649 um2 | none |
| 6 | Rz 471 ohm, R1 1.62 kohm, CC1 and CC2 1.73 pF (34 um) | Within the area, with a larger R1 for phase margin | stability bench: 10.75 dB at fast_slow_passives, 12.03 dB at fast; 10,045 um2, because R1 sets the width of the resistor block | none |
| 7 | Rz 471 ohm, R1 1.88 kohm, CC1 and CC2 1.68 pF (33.5 um) | Less area | stability bench: 10.67 dB at fast_slow_passives; alone at fast 51.5 deg (extracted); 9,948 um2 | none |
| Taken | Rz 471 ohm (1.6 um), R1 1.88 kohm (7 um), CC1 and CC2 1.79 pF (34.5 um), each R1 in a resistor band of its own | Gain margin from Rz, phase margin from Cc and R1, area from the bands | stability bench: 10.76 dB at fast_slow_passives, 11.72 dB at slow_cold, 12.09 dB at fast; alone 52.5 deg at fast (`signoff run signoff/opamp.toml`, SIGNOFF PASS); 9,788 um2 | 87f5e5a |

What the runs show:
- The gain margin follows Rz and hardly moves with Cc or R1: from 1.25 kohm to 471 ohm the stretch above the zero falls by about 9 dB, and the zero moves above p2.
- Without the zero's lift at the crossing, the phase margin comes from Cc and R1. From 33.5 to 35 um of CC1 and CC2 the margin alone at fast rose from 52.0 to 55.0 deg, and each um of R1 gave about 0.5 deg (schematic).
- R1 and Cc both turn the two-pole gain at 4 MHz further past -90 deg: -Re(1/A) at slow rises from 0.33% to 0.65% (opamp bench, schematic), and the tuned cutoff moved from +0.39% at tt and +1.90% at slow (datasheet, commit 8f9c873) to +1.15% and +3.21% (tune bench, commit 87f5e5a). A bank pre-distortion of 1.9% in place of 0.9% re-centres it (commit b6396f9): +0.12% at tt, +2.13% at slow and +0.55% at fast (tune bench, no mismatch).
- The loaded GBW at fast falls from 467 to 253 MHz (opamp bench, extracted), because Rz's zero no longer lifts the gain from 100 to 400 MHz. The gain at 4 MHz falls only from 43.6 to 42.2 dB there, so stopband and IM3 barely move. Peaking at slow rises from 0.29 to 0.41 dB (tune bench).
- A lower bias raises the gain margin, because gm1 falls and 1/gm2 rises, and costs about 1 deg of phase margin at 7.5 uA (opamp bench, below).

With mismatch, 10 seeds at each of tt, slow and fast (`signoff sim signoff/lpf.toml stability --corner tt,slow,fast --samples 10`, commit b6396f9, extracted op-amp), the least gain margin is 12.00 dB at fast, 13.50 dB at tt and 15.05 dB at slow, which meets the row gain_margin. The least phase margin is 57.4 deg and the least common-mode phase margin 54.0 deg, both at fast, against 60.0 and 57.2 deg before.

At every crossing the taken compensation keeps these least margins of the three op-amps (stability bench, `signoff sim benches/crossing.toml stability --samples 0`, commit b6396f9, extracted op-amp):

| Crossing | Gain margin | Phase margin | Common-mode phase margin |
|---|---|---|---|
| slow_cold | 11.72 dB | 64.5 deg | 60.5 deg |
| fast_hot_low | 15.29 dB | 56.7 deg | 52.3 deg |
| slow_fast_passives | 15.56 dB | 55.7 deg | 50.5 deg |
| fast_slow_passives | 10.76 dB | 64.7 deg | 62.7 deg |
| slow_passives_70c | 13.77 dB | 62.9 deg | 59.9 deg |
| slow_cold_cm_low | 11.74 dB | 64.5 deg | 60.5 deg |
| slow_cold_cm_high | 11.71 dB | 64.5 deg | 60.5 deg |

At the fifth-order section's bias of 7.5 to 8.9 uA the op-amp alone keeps these margins (opamp bench, `signoff sim signoff/lpf.toml opamp --at bias_current=7.5u,8.9u,10u`, commit 87f5e5a, extracted op-amp with its fingers merged, as the filter benches simulate it):

| Corner | Bias | Phase margin | Gain margin | Common-mode phase margin | Loaded GBW | -Re(1/A) at 4 MHz | Noise at 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 7.5 uA | 56.2 deg | 14.1 dB | 58.1 deg | 141 MHz | 0.51% | 9.85 nV/rtHz |
| tt | 8.9 uA | 56.8 deg | 13.6 dB | 58.5 deg | 167 MHz | 0.44% | 9.49 nV/rtHz |
| tt | 10 uA | 57.2 deg | 13.1 dB | 58.8 deg | 188 MHz | 0.40% | 9.27 nV/rtHz |
| slow | 7.5 uA | 59.0 deg | 15.9 dB | 58.8 deg | 97 MHz | 0.90% | 12.47 nV/rtHz |
| slow | 8.9 uA | 59.5 deg | 15.4 dB | 58.8 deg | 115 MHz | 0.76% | 11.96 nV/rtHz |
| slow | 10 uA | 60.0 deg | 15.0 dB | 58.8 deg | 129 MHz | 0.67% | 11.65 nV/rtHz |
| fast | 7.5 uA | 52.6 deg | 12.5 dB | 56.1 deg | 192 MHz | 0.29% | 8.06 nV/rtHz |
| fast | 8.9 uA | 53.1 deg | 12.0 dB | 56.7 deg | 226 MHz | 0.25% | 7.80 nV/rtHz |
| fast | 10 uA | 53.4 deg | 11.6 dB | 57.1 deg | 253 MHz | 0.22% | 7.63 nV/rtHz |

On Magic's netlist with every finger, which the op-amp's own configuration judges (`signoff sim signoff/opamp.toml opamp --at bias_current=7.5u,8.9u`, commit b6396f9), the least margins are 51.8 deg and 12.2 dB at fast with 7.5 uA, 52.2 deg and 11.7 dB at fast with 8.9 uA, against 52.5 deg at fast with 10 uA in `signoff run signoff/opamp.toml`.

## Banks and ladder

| Failure | Cause | Fix |
|---|---|---|
| The operating point failed with gmin and source stepping. | An off bit's node was held only by leakage. | A weak, long PMOS keeper on each bit, on while the switch is off, holds the node at the virtual-ground level. |
| The filter's DC gain read -66.7 dB. | The operating point found the state with every op-amp output at vdd. | The op-amp's start-up clamp (above). |
| At slow_cold_cm_low the operating point after the search still needs ngspice's transient operating point. | The bank keepers are 1.7 to 17 Gohm at ss, -40 C since vcm moved to 0.30 vdd, so each off bit's node is nearly floating. With keepers 3 um long (5.8 Gohm there) direct stepping converged, and at 5 um it did not. | Not mended: a 3 um keeper falls to 0.75 Mohm at ff, -40 C, 1.32 V with the input common mode high, four times the reactance of bank_c2's bit 3 at 4 MHz. The transient operating point gives the same code and gate levels as the tune bench. |
| Switches of 8 um for each unit capacitor gave R_on C of 0.169 ns at ss, -40 C, 1.08 V. | cap_cmim at wcs adds 9% and R_on was above the DC estimate. | 10 um for each unit, 0.132 ns. |

### Attempts at the passive area

The plan budgets the passives outside the op-amps at 0.06 mm2 with MIM spacing. With the 8 kohm unit resistor `sizing/area.py` (24% for MIM enclosure and spacing, design review R7) gave 0.0664 mm2. Each attempt is a commit on the branch merged as the passive area attempts, with the op-amp extracted and every other block on the schematic.

| Attempt | Change | Passives outside the op-amps | What the benches read |
|---|---|---|---|
| 1 (d179db7) | 10 kohm unit resistor, every filter, replica and coupling capacitor at 0.8, switches with their bits, replica trim reset with the replica_capacitance bench | 0.0567 mm2 | cutoff +0.40, +1.91 and +1.10% at tt, slow and fast (tune bench), noise 35.08 nV/rtHz at tt, over the plan's 35 |
| 2 (4033e62), on 1 | vcm divider of its own 1 um wide rppd, a quarter of the area at the same resistance | 0.0549 mm2 | codes and cutoffs unchanged; two threshold hold cells in place of four moved the comparator offset to -0.55 mV at fast, and narrow comparator loads moved fast to code 15, so neither was kept |
| 3 (5c051e4) | the MIM overhead of the arrays from the kit's rules, in `sizing/mim_array.py` | at 8 kohm, 0.0721 mm2 as kit PCells side by side and 0.0644 mm2 as dense arrays on a shared plate | none, an estimate |
| 4 (cc57a91), on 2, taken | 9.6 kohm unit resistor, capacitors at 8/9.6, replica trim reset | 0.0566 mm2, 0.0629 as PCells side by side, 0.0569 as dense arrays | cutoff +0.40, +1.92 and +1.11% at tt, slow and fast, noise 34.70 nV/rtHz at tt, IM3 -91.2 dBc at tt, power 3.37 mW at tt, common-mode margin 51.8 deg at slow_fast_passives |

The banks have no layout, so the area stays an estimate. It meets the budget only if the banks are drawn as dense arrays: placed as the kit's PCells side by side, the same cells take 0.0629 mm2. The 9.6 kohm unit resistor leaves 0.30 nV/rtHz of the plan's noise budget.

## Tuning loop

| Failure | Cause | Fix |
|---|---|---|
| d_cosim mapped the output bits two places off. | The output vector was declared with 14 bits for 12 nodes. | outputs[11:0], most significant bit first. |
| Altering a series code source to 1.2 V drove its line to -1.2 V. | The source's plus node was on the logic side. | The plus node is on the buffer side. |
| The comparator showed -0.97 mV of systematic offset. | The latch kicks both inputs, and the threshold node is a 15 kohm divider output. | Four unit cap_cmim on the threshold node, -0.19 mV. |
| The first replica crossed at code 6.96, so the search returned 6. | The integrate switch's resistance, the resistor string's capacitance and charge injection. | 21 units plus a trim in the replica's fixed part, set from a code sweep. |
| A replica bit switched off after a discharge pulled its plate to -0.5 V, and its switch conducted in reverse. | The bit held charge from the integration. | The replica's switch gates are OR(trial, dis), so every bit is on while the node is cleared. |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| Every analysis after the tuning transient was voided by sign-off. | d_cosim can run once in an ngspice run. A second analysis prints a warning of mismatched co-simulator port counts, which sign-off counts as an error. | The tuner instantiates the co-simulation only while the parameter sar_cosim is 1. After the search a bench sets it to 0 and resets, which keeps the mismatch sample. The logic outputs are then parked low by pull-downs and the series sources carry the held code. |
| A tuning run took 80 s of CPU time. | A kit buffer at every bank bit added 160 transistors that switch at every time step. | Each bank bit takes its gate through a small rppd resistor, which still gives every bank a gate net of its own, and the run takes about 50 s. |
| The stability bench found no 0 dB crossing of the common-mode loop. | A break at the op-amp outputs leaves the CMFB loop closed inside the op-amp. | The common-mode loop is broken between the sensing node and the CMFB amplifier's gate. |
| Control lines compared with `>` and `<` did nothing. | ngspice reads them as redirections. | `gt` and `lt`. |
| The planted reversal of the code lines was not counted as caught. | The tuning run quit on a bank gate that disagreed with the held code, so the row had no value, and sign-off counts a run with no value as a crash, not a catch. | The run prints the number of disagreeing gates as gate_errors and goes on with the levels that the banks really see, so the fault shows in the row's figure (function_typical at -18.9%). |
| The common-mode margin read 360 degrees at slow. | ngspice's continuous phase started a turn away at 100 kHz, so the phase at the crossing came out at +235 degrees and the margin at 415. | The bench wraps the phase at each crossing into (-360, 0] before it takes the margin (53.1 degrees at slow). |
| Sign-off goals on gate_errors ended in ERROR. | A goal reads only the row figures of the run, not a bench's own figures. | The goals were removed. gate_errors stays a printed figure. |
| The op-amp bench's common-mode margin read 428.7 degrees at slow_cold. | Tian's loop gain at the common-mode break is negative at DC there: the input common mode, through the tail's output resistance, closes a positive inner loop of more than unity gain, and the phase starts at 180 degrees. | measure.loop_gain reads such a loop by the phase it has turned up from 180 degrees at each crossing (68.7 degrees at slow_cold), with a test on a loop of known margin with one right-half-plane pole. |
| The IM3 bench read -94.0 dBc at tt with the tones in a second transient from the held code's operating point, against -86.9 dBc in the search's own transient (schematic). | With the extracted op-amp the single 9.7 us transient read -90.1 dBc with ngspice's Sparse solver and -93.3 dBc with KLU, and the second transient -93.1 dBc with KLU at steps of 0.25, 0.5 and 1 ns. The gap was a numerical floor of Sparse in the long transient, not the time since the last code change. | The bench runs the second transient with the held code, as the plan's table of benches says: 2 us settling, a 5 us window, a 1 ns step, KLU. |
| An IM3 run of the second transient still took 152 s at tt with a 1 ns step, over a third of the CI time in 31 runs. | The 24 MHz clock source kept cutting the time step at each of its edges, though after done it reaches only the idle search logic's input bridge. | The tone transient holds the clock at 0 V and takes a 2 ns step: 89 s, with IM3 within 0.07 dB. |
| `make crossing` listed every opamp_headroom run as failed, with no run.log. | The headroom bench is a command bench, which writes command.log, and the figure table read run.log only. | `benches/figures.py` reads command.log where a run has no run.log. |
| The noise bench stopped with "Noise simulation is not (yet) supported with 'option KLU'". | ngspice's noise analysis needs Sparse, and an `option sparse` with a reset inside the run did not switch back. | Each filter deck but noise sets KLU itself. |
| A cut bit 3 in one C2 bank at fast moved the cutoff from +0.59% to +0.43% and met every row. | gate_errors was only printed, and a goal cannot read it. | A row of the project's own, gate_levels, holds tune.gate_errors at 0 at every corner. The planted fault c2_bit_cut prints 2 at fast and fails it. |
| A supply ramp with the input common mode at the supply did not reach the latched state. | The op-amp's clamp lifts the first stage, so op-amp 1's outputs stayed at 0.68 V at tt. | The startup_latched bench sets the latched state by initial conditions and holds the input at the supply for 1 us. |
| The startup bench printed gate_errors = 10 at slow_cold and slow_cold_cm_low, every set bit low at the operating point after the search (make crossing, commit a9e7569). | Two faults. After the search the benches parked every logic output low, so dis was low, the replica node and its bit nodes floated, and gmin and source stepping failed at ss, -40 C, 1.08 V. ngspice then took its transient operating point, which evaluates each source at time 0, where the start-up bench's supply ramp starts from 0 V. | The parked logic holds dis and done high, as the search logic does once it has ended, and the supply ramp ends before the analyses that follow. The startup bench reads gate_errors = 0 at both crossings, and the tune bench at tt and the stability bench at slow_cold read the same figures as before. |
| The tune bench read the replica node at 7,508.7 fF at codes 0, 7 and 15 (tt, commit f5f1e1c). | With dis parked high after the search, the discharge switch shorts the node and every bit is on. | A series source on dis, like the code overrides, which the replica reading takes to -vdd: -191, -208 and -226 fF against the bank at tt (commit 9b2c64d). |
| The search plot labelled bit 3 kept and the held code 15, where the search held 7 (make plots, commit 64cad5d). | `measure/search.py` read the trial code one period after each latch edge. Since the decision register (design review F7) the decision reaches the trial code 1.5 periods after it. | Each bit is read at the next comparison's edge and the last half a period after done, and a test builds searches with both delays. |
| At reltol = 1e-3 the search moved the code in 4 of the third-order section's 33 tune runs: 1 to 2 at slow seed 10, 14 to 15 at fast seeds 2 and 4, and 15 to 14 at fast seed 9 (`signoff sim signoff/lpf.toml tune --samples 10` at both tolerances, decks of commit 2f83e92, extracted blocks). At tt the tuned bench's power moved from 3.3734 to 3.3733 mW with the same code. | Those seeds sit at a code boundary, where the replica's charge meets the threshold within the error of a search transient at 1e-3. The power figure is the average supply current of the search transient itself, so it follows that transient's tolerance. | The third-order section's decks search at the deck's 1e-4. The cascade's decks search at 1e-3, which kept every code and figure of its 30 sampled cascade_tuned runs and of the nominal cascade_tune, cascade_im3 and cascade_noise runs (datasheet, Run time). The cascade's power and start-up benches, whose figures come from the search transient, keep 1e-4. |
| With the analyses merged, a cascade_tuned run at tt still cost 59% of a cascade_ac and a cascade_stability run together, against the 55% aimed for (94 s against 73 and 87 s, `signoff sim` with up to eight runs at once, search at 1e-3). | Wherever XSPICE devices are present, ngspice solves the operating point afresh before every AC, noise and tone analysis, and from the held code's bias each solve first spends its iteration limit on a plain Newton attempt that fails, then steps gmin from a cleared state. Every analysis of the tt runs of tune, tuned, cascade_ac and cascade_stability went through gmin stepping. Ten single-point AC analyses after the search took as long as ten loop-gain sweeps of 90 points, 1.76 s each with eleven runs on the machine, so the 33 solves of a cascade_tuned run took about half of it after the search. | `option noopiter` after the reset that holds the code, so each solve goes straight to gmin stepping: ten solves took 61.0 s in place of 67.8 s, run side by side. Every row figure of cascade_tuned, cascade_tune, cascade_im3 and cascade_noise at tt stayed the same to its six printed digits, and the tune bench's replica readings moved by at most 0.02 fF of about 6,000 fF wherever the code stayed (the 33 tune runs above). |

## Fifth-order section

The fifth-order section follows the third-order section on the same held code. Its ladder is the fifth-order elliptic prototype of 0.1 dB ripple and 55 dB stopband with its ripple edge at 4.2 MHz, fitted by `sizing/ladder_banks.py`: C1 = 0.9456, L2 = 1.1018, C2 = 0.2429, C3 = 1.7612, L4 = 1.2783, C4 = 0.0878 and C5 = 1.0761 (R = 1, ripple edge at 1 rad/s), zeros at 8.119 and 12.539 MHz, pole pairs at 3.559 MHz (Q 0.99) and 4.538 MHz (Q 4.03). The banks are then fitted with the op-amp's two-pole gain at tt at 0.8 of the bias in every integrator, and made 5% larger. Each entry names the run that gave its figures; the op-amp is extracted in every bench.

| Failure | Cause | Fix |
|---|---|---|
| The ladder fitted with the higher zero in its first series branch, and the stopband's weight at 0.01 against the passband's, gave 75.9 dB of cascade stopband at tt and 71.6 dB at slow, with 0.68 dB of peaking at slow (the sizing's model of both sections with the fitted op-amps, commit aade621). | The fit matched the passband alone, and the finite op-amp gain at 8 to 20 MHz fills the zeros. | The mirror-image ladder, with the lower zero first, and a weight of 0.1: 77.8 dB at tt, 74.2 dB at slow and 0.59 dB of peaking in the model; on transistors 80.0, 79.4 and 80.5 dB at tt, slow and fast and 0.36 dB of peaking at slow (cascade tune bench, commit aade621, the op-amp before its rework). |
| The fifth-order section's integrators 4 and 5 read a gain margin of -37.4 and -41.7 dB at tt (cascade stability bench, commit aade621). | Their loop passes -180 degrees at 3.5 to 4.5 MHz with 24 to 37 dB of gain, through the outer loops at the 4.54 MHz pole pair of Q 4.03, and turns back before its 0 dB crossing near 90 MHz. `measure.loop_gain` took every -180 degree crossing as a gain margin. | `measure.loop_gain` takes a -180 degree crossing above 0 dB as a lower margin, which it prints beside the loop, and the gain margin from the crossings below 0 dB: 12.67 and 10.95 dB for those two loops, with 28.8 and 35.9 dB to lose in band. A test holds a loop of known upper and lower margins. |
| The op-amp's rework for gain margin left the cascade's cutoff at +6.02% at slow, against +4.61% before it (cascade tune bench, commits 076c0fa and aade621). | The reworked op-amp's gain at 4 MHz is 36.9 dB at -109 degrees at tt and 32.6 dB at -110 degrees at slow (opamp_gain bench at 8 uA, commit eb2bfd6), where the first one had 38.5 dB at -102 degrees and 34.3 dB at -103 degrees. The bank code scales frequency only, so the Q that the slower op-amps add at slow stays. | Attempts, each refitted at tt: bias 1.0 in the model moved slow by -1.0% and is over the power row; half or none of the beta capacitors moved it by -0.6 and -1.2% in the model and would cost integrators 2 and 4 their phase margin; a fit that also weighs the gain at slow against tt moved it by -2% in the model only with C2 at 0.27 of its ideal value, and was not taken. Taken: every fifth-order bank 5% larger, which moves the section's peak down (+4.09% at slow and -2.30% at fast, commit 7ce89e2). 4% read +4.56% and -2.10%, 7% read +3.07% and -2.80%. |
| The cascade's start-up bench at tt and its latched start-up bench at slow stopped with "done did not rise" (commits f037635 and a56e905). | The same decks, run again as they were, failed the same way, with code bit 3 rising when done should have and done staying low. Saving a few more vectors, the logic-side outputs among them, gave a normal search (code 7 at tt, code 1 at slow). The cause lies in the co-simulation and was not found. | The cascade's start-up benches save the search logic's outputs. A run whose search fails still stops on the missing done, so it can never pass. |
| The fault planted as the C4 bank into integrator 5 wired straight first met every row at tt but stopband: 69.1 dB with 0.52 dB of peaking, and 68.7 dB, 0.83 dB and +5.55% at slow (cascade ac bench on the patched copy, commit f037635). | The sampled rows would rerun 30 runs for one fault. | A nominal stopband row of the project's own, cascade_function, at every corner without mismatch. On the final banks the fault reads 67.97, 67.39 and 68.40 dB at tt, slow and fast, against 77.77, 77.07 and 78.40 dB without it (cascade ac bench, commit 432ff30). |

### Time of the cascade's configuration

The plan budgets 12 minutes on 8 cores for the configuration. One run of each bench at tt, timed by the wall clock while two or three other runs shared the machine, gave the table below. The search transient takes a 5 ns step and the tones a 4 ns step, each read against 2 ns.

| Bench | Run at tt | Runs in the configuration |
|---|---|---|
| cascade_ac, cascade_tune | 109 s (5 ns), 130 s (2 ns) | 30 with mismatch and 3 nominal, ac only |
| cascade_stability | about 185 s, 20 points a decade | 30 |
| cascade_im3 | 179 s (4 ns), 208 s (2 ns) | 3 |
| cascade_noise | 200 s | 1 |
| cascade_power | 124 s | 1 |
| cascade_startup | 269 s at slow (5 ns), 467 s at tt (2 ns) | 3 |
| cascade_startup_latched | 200 s | 3 |
| fault c4_coupling_straight | as cascade_ac | 3 |

That is about 11,000 CPU seconds, 23 minutes on 8 cores at this load, against the plan's 12 minutes. The first cascade tune run, with the machine lightly loaded, took 63 s at 2 ns, half of the 130 s above, so an unloaded run may come near 12 minutes; until a whole run is timed the configuration stands as over its time. The cutoff rows read the ac bench, which saves 30 runs. A stability bench that also wrote the response would save 30 more, about 6 minutes, but would merge the two benches that the plan keeps apart.

A whole `signoff run signoff/cascade.toml` at commit 562638c, with nothing else running, took 9 min 26 s: 520 s for the rows and 46 s for the planted fault, with 67 minutes of CPU time, and ended in SIGNOFF PASS. The time of the loaded runs above came from the load.

### One search a sample and the whole of CI

The plan's Sign-off cost section aims the whole of CI at 20 minutes on 8 cores. A clean-clone run at commit 5045bda took 42.3 minutes, with 15,860 core-seconds of filter rows, most of them in searches that another bench had already made at the same corner and seed. Each attempt below is measured on this machine.

| Attempt | What changed | Measured |
|---|---|---|
| 1. One search a sample (design review N3) | The tuned and cascade_tuned benches read every row with samples after one search; the short tune benches keep the function rows and faults | one corner and sample costs 33% of before in the third-order section and 36% in the cascade (datasheet, Run time, commit 4994876) |
| 2. The search at reltol = 1e-3 (design review N6) | taken in the cascade's decks, whose 33 runs kept every code and figure; the third-order section's tune bench moved 4 codes of 33 and keeps 1e-4 | with attempt 3, the cascade's tune bench at tt took 56 s against 81 s before, its im3 bench 94 against 136 s and its noise bench 56 against 93 s, in the same measurement as attempt 1 |
| 3. No plain Newton attempt before each later operating point | `option noopiter` after the reset that holds the code | ten operating points from 67.8 to 61.0 s, side by side |
| 4. The drawn blocks beside the filter configurations, the cascade's start-up runs first | `make signoff` runs the six drawn blocks' configurations one after another in the background, and the cascade's start-up rows come first in its configuration | the whole of CI from 1549 s to 1342 s (22.4 minutes, commit f4682e5); the cascade's configuration took about 800 s against 722 s, since its runs shared the cores for 5 minutes |

With the first three the whole of CI took 1549 s (25.8 minutes) at commit d3515b6, with 8,073 core-seconds of filter rows, and with the fourth 1342 s (22.4 minutes), so the 20 minutes stay missed and `signoff/pending` lists them. The rows now cost little beyond their searches and the start-up benches: at d3515b6 the three cascade_startup runs took 242 s each and began late among the rows, so the configuration ended with few cores busy, which attempt 4 moves to its start. The next lever is the search itself, a replica string of half the length that integrates to the same threshold in 4 periods, which the plan names. It changes the drawn replica and the SAR's sequence, so it needs a review row of its own, and it was not made.

## Layout

| Failure | Cause | Fix |
|---|---|---|
| DRC found 13 CntB.a1 and 21 CntB.b2 errors on the first drawn op-amp. | Contact centres off the 5 nm grid became 0.165 um cuts, which the kit's deck reads as short contact bars. | Every cut is placed by its centre, snapped to the grid. |
| The opamp bench ended in "no such device" on the extracted netlist. | Its headroom lines probe devices by schematic name, and an extracted netlist renumbers its devices. | The headroom lines are a bench of their own, opamp_headroom, run on the schematic. |
| The opamp bench ended in "unknown subckt unit_res" under the op-amp's configuration. | The bench's integrator and load are unit resistors, and that configuration lists the op-amp alone. Listing unit_res without a layout made the row "met on the schematic". | The configuration includes cells/unit_res.spice in every simulation, and LVS reads it beside the op-amp's schematic. |
| With the capacitors moved over the transistors, LVS left every capacitor open and DRC found 13 M5.b errors. | The Metal5 rails that come from the left stopped short of their spine's via, and the capacitor row reached into the spine channel. | Each rail ends across its spine whichever side it comes from, and the capacitor rows end 1 um before the channel. |
| DRC found M4.b notches on a spine. | Two via pads 0.39 um wide sat 0.06 um apart on a 0.3 um spine. | Spines are 0.4 um wide and cover their pads. |
| The extracted phase margin at fast was 50.7 deg against 55.3 on the schematic (commit bec5711). | x1 and x2 coupled by 54.7 fF through neighbouring rails in every row and neighbouring spines. With every extracted capacitor on x1 and x2 taken out of a copy of that netlist, ngspice gave 56.0 deg. | The p side's nets sit at one end of each row's rails and of the channel, and the n side's at the other: 4.7 fF and 53.3 deg (commit 5f55f83). |
| A tune run took 330 s of CPU time with the extracted op-amp, against 77 s with its schematic (tt, this machine). | Magic extracts every finger as a device of its own: 310 MOS devices in each op-amp against 25. | layout/merge_fingers.py merges fingers that share all four nets, model and length into one device with ng fingers and keeps every extracted capacitor, and the filter configuration simulates that netlist: 101 s. The stability bench at fast read 60.0 and 54.1 degrees (differential, common mode) on it against 58.4 and 52.8 on Magic's netlist (commit f0a1077). |
| The opamp bench's transient crawled at femtosecond steps at tt and slow on the extracted op-amp. | The noise fixture's 1 H and 1 F elements with the extracted capacitances. | The bench takes the supply current from the operating point. |
| The 7,916 um2 floorplan, with every pitch and gap at the kit's rules, left the filter's common-mode margin at slow_fast_passives at 49.7 deg (stability bench, commit e1fedc2, extracted op-amp). | Not analysed. Against the first floorplan, the extracted coupling of x1 to outp rose from 29.2 to 36.8 fF. | The floorplan before it, with the resistors under the capacitors at the earlier pitches: 8,588 um2 and 50.3 deg there (commit d83d6c4). |
| With the 9.6 kohm unit resistor DRC found 2 M3.b notches in the op-amp (merge commit c3ecf65, 9,007 um2). | A resistor head's via stack stood 0.555 um from its spine, so the 0.3 um rail left a 0.165 um notch between the two via pads. | A rail shorter than 1.2 um takes the via pads' height (commit f5f1e1c): DRC 0, LVS match. |
| The op-amp with CC1 and CC2 of 34 um and R1 of 6 um measured 10,045 um2, over the plan's 10,000 (make layout, attempt 6 of the gain-margin attempts). | R1 shared a band with a unit resistor, so a longer R1 widened the resistor block, and the capacitor rows reach left of that block, so both add to the width. | Each R1 has a band of its own, between the two bands of the sensing node cms, where no joined unit-resistor heads pass, p side low and n side high: 9,591 um2 with 34 um capacitors, 9,788 um2 with the 34.5 um ones in use (commit 87f5e5a), DRC 0, LVS match. |

## Drawn banks, replica and comparator

Each entry names the run that gave its figures. Runs marked "before commit X" ran on the working tree that became that commit.

| Failure | Cause | Fix |
|---|---|---|
| Every new PCell failed with "Cannot determine format from filename". | `layout/drawing.py` wrote each PCell to a file ending in `.partial`, and KLayout takes the format from the name. | The partial file ends in `.gds` and is renamed into the cache once written. |
| DRC found TM1.a and MIM.e errors at the top-plate tabs of the first bank. | A tab's centre was off the 5 nm grid, so the tab sat 5 nm off its via pad. | Tab centres are snapped. |
| DRC found M5.f errors between the Metal5 plates and the buses. | Plates wider than 5 um need 0.6 um beside them, and the plates stood 0.3 um from the buses. | A MIM gap of 1.8 um, and the dummy bus 0.6 um from the plates. |
| DRC found TM1.b errors in bank_c13. | The kit's cmim draws TopMetal1 only 15 nm inside the MIM, so top plates stood 1.53 um apart. | The MIM gap follows from the TopMetal1 space. |
| DRC found TM1.b errors in bank_c2 once its unit became 3.835 um (before commit 4f2d0f1). | Two tabs of neighbouring columns stood 1.635 um apart, because the tab pitch was exactly the rule and the snapped tab centres lost 5 nm. | The tab pitch keeps a 10 nm spare. |
| bank_c13 coupled 46 fF between node2 and node3, which adds to the off state. | Neighbouring buses stood 0.21 um apart. | A vss shield line between two buses, 0.6 um from each: 12 fF. |
| bank_c2's bit 3 read an R_on C of 0.2025 ns at slow. | The node's capacitance to shield lines 0.21 um away. | The shields 0.6 um away: 0.192 ns. Bits 0 to 2 of bank_c2 still read 0.20 to 0.28 ns at slow, because their wiring is as large as a 23 fF unit; the row holds bit 3. |
| With the three banks extracted the tuned cutoff fell from +0.12% to -1.34% at tt (tune bench, before commit 4f2d0f1). | The drawn banks' plate lines and node buses add capacitance between the op-amp output and the virtual ground, which the 1.9% pre-distortion against the replica had taken as estimated wire loads. | The banks' pre-distortion falls to 1.0043 (units of 11.295, 10.985 and 3.835 um): +0.12% at tt again (tune bench, commit 4f2d0f1). |
| The extracted comparator read -2.9 mV of offset without mismatch, against -0.15 mV on the schematic (comparator_offset bench, tt). | outb carried 38.8 fF of wiring against outa's 30.7 fF, because the b side's rails and spines were longer and ran beside vss. | Each pair's spines mirrored about the comparator's axis, with rails on their own side: -0.82 mV. |
| The comparator still read -0.82 mV. | With the pairs side by side in one channel, one pair's second net sat nearer the next pair's first net. | The mirrored spines for every pair, and a quiet rail below and above the stacked outa and outb rails: -0.08 mV. |
| Near the threshold the comparator's decision went high, low and high again over 0.17 mV of ramp, which the old bench's single check missed. | The latch remembers its last decision by about one ramp step. | The bench takes the offset in the middle of that band and fails a band over 1 mV. |
| The replica's charge reading of its unit varied from 192.6 to 193.4 fF between codes. | The comparator's preamplifier tail lifts vth by 2 to 3.5 mV during the ramp. | The unit is read against vth at the start, and the replica against vth where vc meets it. |
| The drawn replica read 25.0 units at code 7 at tt, against K = 23.57. | 164 fF on vc from the bottom-plate strips and the bits' bus capacitance of 28 to 77 fF. | 20 units and a 3.55 um trim in the fixed part, in bank_c13's slots. |
| Removing fixed units moved the replica's readings by up to 0.6 unit. | The array took its rows from the unit count, so the bits left bank_c13's slots. | The replica takes bank_c13's column count and keeps a trim, so the grid stays six rows. |
| The replica row missed at every corner: +1.09, -0.03 and -0.90% at tt, -0.17, -0.94 and -1.55% at slow, +2.65, +1.09 and -0.10% at fast (codes 0, 7 and 15; signoff run signoff/replica.toml before commit 6402d96). | About 3.3 units on vc do not follow cap_cmim's corners: the comparator's input 280 fF, the resistor string 109 fF, the plates and wires 164 fF. The off bits leave their buses' capacitance on vc, so C(n) rises 0.61 unit short of 15 units from code 0 to 15. | Eight attempts, below. |
| A 1 um NMOS sample switch measured 60 kohm at ss, -40 C, 1.08 V. | Its Vgs is 0.58 V there. | A transmission gate, 6 um NMOS and 8 um PMOS. |
| With the sample switch, the replica bench's charge joined the comparator to vc. | The sample switch closes while integrate and dis are both low, as the bench held them. | The bench holds integrate high and lets the replica's vref port float. |
| With the drawn replica and comparator both extracted, the tune bench stopped with "timestep too small" at tt at 1 ns, at slow at 272 ns and at fast at 294 ns, and only there (before commit 6402d96). | The stops sit where the replica's sample and hold switches change. Magic leaves each rppd body on a floating net, and the same decks with Sparse in place of KLU ran through at tt, slow and fast; with KLU, removing those nets or the fully shorted dummies moved the stop to another corner. | The filter decks use Sparse, and the finger merge drops the floating rppd bodies, whose capacitance the kit's rppd model already holds at both ends. A tune at tt, slow and fast took 38, 42 and 46 s with three runs at once. |
| The replica's sample gate, a NOR of integrate and dis, could pulse high at the window's start. | dis falls as integrate rises, from one clock edge. | The NOR's PMOS pair is 1 um long, which rises in about 2 ns and swallows such a pulse. |
| The model bench stopped with "no keeper in the banks" in the clean-clone run at commit 6402d96, so model_agreement and model_cutoff had no value and the fault bank_c13_fixed_units_lost could catch nothing. | The bench found the keeper by its schematic name, and an extracted bank numbers its devices. | `benches/model.sh` finds the keeper by its nets, a PMOS from a bit's node to the bottom port gated by that bit's gate line: 0.63% and -0.21% at tt (clean-clone run at commit 98edf35). |
| The faults comparator_stuck_low and bank_c13_fixed_units_lost patch a cell, which the filter benches no longer simulated once the block was extracted. | The filter benches read the block's extracted netlist. | Both faults rebuild the block's layout and extracted netlist from the patched cell, since each layout script draws what its cell says; both are caught at 98edf35. |
| The clean-clone run took 31.2 minutes at commit 6402d96, and 34.6 minutes at 327b4f7 with every configuration run at once. | The drawn blocks' netlists, the comparator's 30 runs, and at 327b4f7 two configurations of 8 runs each on 8 cores, which made every run about a quarter slower. | One configuration after another, and the comparator's ramp in 4 us at 0.167 mV a decision: 28.0 minutes at 98edf35, and 30.7 minutes at 1031031 with the same work. A cascade_ac run at slow took the same time with a 5 ns in place of a 2 ns tuning step and with 200 in place of 400 AC points a decade (53 to 56 s, three runs at once), because the search's events set its steps, so neither was taken. The cascade's configuration takes 13 min 46 s at 98edf35, over the plan's 12 minutes, and stands in `signoff/pending`. |

### Attempts at the replica's capacitance row

The row holds the replica's charge-based capacitance within 0.5% of (K + n) unit cells at codes 0, 7 and 15 at every corner. Each line gives codes 0, 7 and 15 in percent, from the extracted replica with `signoff run signoff/replica.toml` or `signoff sim` at one corner, before commit 6402d96 unless it names another.

| Attempt | tt | slow | fast |
|---|---|---|---|
| The schematic as it stood before drawing, 21 units and a 7.28 um trim, comparator on vc | +0.11, +0.01, -0.05 | -0.57, -0.52, -0.48 | +0.96, +0.66, +0.46 |
| The array's own arrangement in place of bank_c13's slots (tt only) | spread 0.40 unit | not run | not run |
| Dummy units and buses on vc, which straightens bit 3 and adds to what does not scale | not recorded | not recorded | worst +4.32 |
| A replica twice as large, 42 units and three resistors, on the schematic | not run | -0.30 at code 0 | +0.40 at code 0 |
| The drawn replica, 20 units and a 3.55 um trim | +1.09, -0.03, -0.90 | -0.17, -0.94, -1.55 | +2.65, +1.09, -0.10 |
| 1. The comparator's input held at vth until the window ends, trim 6.45 um | +1.15, +0.01, -0.87 | +0.15, -0.71, -1.38 | +2.30, +0.81, -0.33 |
| 2. No shield lines between the replica's buses | -0.18, -0.10, -0.89 | -1.07, -0.81, -1.40 | +0.83, +0.69, -0.35 |
| 3. Dummy buses 2 um from the vc strips, trim 7.89 um | -0.04, +0.00, -0.82 | -0.88, -0.67, -1.29 | +0.91, +0.74, -0.31 |
| 4. A 6.5 um trim on bit 3, fixed trim 7.58 um (in use, commit 6402d96) | -0.04, +0.00, +0.02 | -0.89, -0.68, -0.46 | +0.93, +0.76, +0.53 |

The code dependence is gone, and what remains is about 2 units on vc that do not follow cap_cmim's ±10%: the resistor string's 103 fF, which a charge from an ideal source counts in full, 150 fF from vc to vss (39 fF of it the MIM perimeter that Magic adds beside the kit's cmim model, which holds it already, the rest mostly the Metal5 strips to substrate) and 30 fF of couplings and junctions. Even with no parasitics from the array, about 0.9 unit would stay, near ±0.4%. Top plates on vc would need a new array mode and were estimated at ±0.7%, not drawn. The row stays in `signoff/pending`.

## Logic

| Failure | Cause | Fix |
|---|---|---|
| A start inside the setup and hold window of a clock edge could load trial with 1000 and clear done while the search stayed stopped, leaving code 0 (design review F4). | start reached four groups of flops, which could each take it on a different edge. | Two flops synchronize start and its edge is taken after them, and a reset synchronizer releases every register two edges after rst_n rises. The search now ends 50 or 51 periods after start, 50.6 in the tune bench (tt, commit 4bba5b7, schematic with the extracted op-amp). |
| A slow decision at a code boundary could be taken differently by result and trial (design review F7). | The comparator's output reached both flops at once. | One register takes the decision at the end of the compare period, and result, trial and code read it one period later. |
| The SAR bench counted one edge too many in every case. | The edge counter and the case's own wait both woke on the same rising edge, in either order. | The case reads the count on a falling edge. |
| The power bench read code 0 from the routed netlist at done, while the RTL gave 7. | In a zero-delay netlist, done's output buffer settled a step before the code's, and the bench read code in that step. | The bench reads the outputs 1 ps after done. |
| The kit's DRC deck found 15 violations on the routed SAR, all of them density rules (AFil, GFil, M1Fil to M5Fil, M1.j to M5.j, TM1.c, TM2.c). | A 113 um block without fill cannot reach the minimum densities alone; those rules hold for the chip after its fill. | flow/run.sh runs the deck with density rules off, and counts every other rule (0 violations). |

## Model

| Failure | Cause | Fix |
|---|---|---|
| A first block deck, with the op-amp fixture, the resistor, the banks and 17 operating points of the op-amp's transfer in one ngspice run, took 62 s of CPU time at tt. | Every AC point of a bank recomputed the op-amp fixture's operating point, which fails gmin stepping each time. | The op-amp and the passives run in separate decks (under 1.5 s together), and the transfer runs only in the records. |
| A transfer run that swept one input source gave a gain from 424 to 945 over the swing, and a soft limit of 0.77 V. | One source moves the input common mode by half its swing, which the op-amp reads as an even-order term. | Both sources step in opposite directions, one operating point each: 649 to 632 over 0.4 V and a limit of 1.39 V at tt. |
| The model's worst cutoff disagreement at tt was 0.38%, and became 0.64% once corrected. | The capacitors across integrator 2's virtual grounds counted once in the differential equation, where the two sides' KCL make them count twice. The first figure agreed by chance. | The model has 2 Cx in integrator 2's equation (commit 06ff214). |
| A planted slip in the unit resistor's length could not be judged. | The op-amp's schematic uses unit_res too, so the patch made the extracted op-amp differ from its schematic and signoff refused the netlist. | The planted fault drops fixed units of the bank of integrators 1 and 3, which no drawn block uses. |
| With the 9.6 kohm unit resistor the model's IM3 fell to -124.4 dBc at 100 mV against -91.2 dBc on the transistors (make model-records at tt). | The fitted soft limit rose from 1.39 to 7.30 V: the op-amp's transfer over 0.4 V of differential output bends so little under the lighter load that the tanh fit reads a limit far beyond the supply. The rows below show that the op-amps' distortion at 1 MHz is some 30 times what their DC transfer gives, and that most of the filter's distortion comes from the banks, not the op-amps. | The soft limit is gone. The model lumps its distortion into two blocks, each op-amp's error voltage and the banks' off-bit keepers, each fitted as the rows below give. `make model-im3` at commit 9e04c92 (tt, code 7, extracted op-amp): the model reads -100.9, -90.2 and -81.6 dBc at 50, 100 and 200 mV where the transistors read -101.9, -91.2 and -83.7 dBc, within 2.1 dB, and rises 2.26, 1.77 and 1.43 dB per dB from 25 to 200 mV where the transistors rise 2.27, 1.77 and 1.25. On the reworked op-amp and the re-centred banks (commit a69c3ed) the same target reads -100.8, -90.2 and -81.6 dBc against -101.8, -91.1 and -83.6 dBc, within 2.0 dB, with a cubic term of -3.06e-4 per cubic volt. |
| Attempt 1, the op-amp's cubic term from the heaviest lossy integrator of the op-amp fixture, driven with tones at 1 and 1.2 MHz: its error voltage, less what its AC gain explains, read 2.44e-4 per cubic volt of output at 74 degrees, where the op-amps in the filter read 2.6e-4 to 3.5e-4 at 148 to 168 degrees (probe decks at tt on the circuit of commit dfa60cb, extracted op-amp, 100 mV tones, code 7). A real coefficient taken from the fixture would have had the wrong sign. | The op-amp's distortion depends on frequency and load: in the fixture it rose from 6.3e-5 at 30 kHz to 2.4e-4 at 1 MHz and 4.9e-4 at 2 MHz, with its phase from 14 to 80 degrees. Why the fixture's phase differs from the filter's was not traced. | The cubic term is fitted from the transistor filter itself at one amplitude, 100 mV at the model's code nearest 4 MHz (deck opamp_distortion, about 25 s, records only): the mean real part over the three op-amps and both products, -3.06e-4 per cubic volt at tt. |
| Attempt 2, a model with the op-amps' cubic term alone: it reads -100.3 dBc at 100 mV and -88.3 dBc at 200 mV, 9 dB below the transistors at 100 mV (model im3 decks at tt, code 7, a cubic term of -3.4e-4 and the keeper term off). | Split by each op-amp's input-referred distortion times its AC transfer to the output, the transistor filter's lower product at 100 mV is -107.6, -109.6 and -115.1 dBc from op-amps 1, 2 and 3, -100.9 dBc together, and -89.1 dBc from elsewhere, partly cancelling. A probe copy with every keeper replaced by a 1 Gohm resistor read -100.9 dBc, with nothing left from elsewhere (-137.6 dBc). The held code matters on the transistors: -75.6 dBc at code 0 and -99.3 dBc at code 15. An off bit's node follows the op-amp output through the bit's capacitors (6.4 mV from it peak to peak at 177 mV), so its keeper, with source and bulk on the virtual ground and gate at vss, carries the bit's charge across the whole swing: it saturates at -2.1 nA one way and grows as a square law the other. | Attempt 3, the model: each side of each bank has an off-bit node, tied to its output by the off bits' capacitance and to the virtual ground by the off bits' keepers, in the EKV form. The law is fitted to a DC sweep of the banks' own keeper line at each corner (deck keeper, 0.4 s, worst error 0.26% of the largest current at tt). With the cubic term this is the row above. The model follows the code and the corner: at tt with the code held at 0 and 15 it reads -75.2 and -100.8 dBc at 100 mV, where probe decks of the transistor filter read -75.6 and -99.3 dBc, and at slow (code 1) and fast (code 14) it reads -85.1 and -75.8 dBc, where the im3 bench reads -83.9 and -77.4 dBc (model bench with MODEL_IM3_AMPLITUDES=0.1 and the im3 bench, commit 218457a). At commit a69c3ed it reads -85.0 dBc at slow (code 1) and -75.9 dBc at fast (code 14), where the im3 bench reads -83.8 and -77.4 dBc at the same codes. Compare at the loop's code: on the reworked op-amp before the banks were re-centred (commit 12de84e) the model's code nearest 4 MHz at fast was 15, which has no off bit, and read -103.4 dBc against -77.4 dBc at the loop's code 14. |
| Adding one internal node to the model, with nothing on it but a conductance to ground, moved its cutoff at code 7 from 3.9949 to 4.0113 MHz (model deck at tt, parameters of commit dfa60cb). | The compiled model of nine internal nodes did not solve its own equations. The same equations solved in Python give 5.2483, 4.0117 and 3.1658 MHz at codes 0, 7 and 15, where it read 5.2128, 3.9949 and 3.1570 MHz. The fault lies between OpenVAF and ngspice's OSDI loader and was not traced further. | The model with its ten off-bit nodes agrees with the Python solution within 0.03% at code 15, where no keeper acts. The model bench at commit 9e04c92 reads fc_error_pct 0.21, 0.27 and 0.29% at tt, slow and fast (codes 14, 13 and 12), where the old model read 0.54, 0.75 and 0.41%, and a stopband of 29.4 dB at tt at code 7 against 29.9 dB before (29.5 dB on the transistors). On the reworked op-amp and the re-centred banks (commit a69c3ed) it reads 0.29, 0.40 and 0.33%, each at code 12. The model bench now solves the model's small-signal equations, keepers included, in Python at every code and fails when the compiled model's cutoff lies more than 0.05% from them (step equations, figure equation_error_pct, 0.6 s): the new model reads 1e-9% at tt, and the old compiled model with the reworked op-amp's fit at tt reads -1.05% at code 0. |
