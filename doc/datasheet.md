# Datasheet of the self-tuned 4 MHz elliptic channel-select filter

The filter is an eighth-order elliptic low-pass filter on IHP SG13G2: a fully differential third-order active-RC section followed in cascade by a fifth-order section, both tuned by one loop (the CMMB elliptic filter paper, Section 2). The third-order section sets the -3 dB cutoff of 4 MHz with 0.1 dB of passband ripple and a transmission zero near 8.4 MHz, and the fifth-order section adds at least 70 dB of attenuation from 8 to 20 MHz, with its zeros at 8.1 and 12.5 MHz. Each section simulates a doubly terminated LC ladder with leapfrog integrators. Every integrator capacitor and every coupling capacitor is a 4-bit binary cap_cmim bank, C = C0 + n dC, with dC at 3.25% and C0 at 0.772 of the value at code 7. A tuning loop sets the one code for every bank of both sections from an RC replica and the 24 MHz reference clock after each start.

You use the eighth-order filter through `spice/lpf8_top.spice`, signed off by `signoff/cascade.toml`. The third-order section alone has its own top level, `spice/lpf_top.spice`, with the same ports, and is signed off by `signoff/lpf.toml` against the specification's locked limits. Most sections of this page describe the third-order section and the tuning loop, which the cascade shares. The section Fifth-order section describes what the cascade adds.

Every figure on this page names the bench, corner and commit that made it. Each figure also says where it comes from. From commit 6402d96 on, filter figures come from transistors with every op-amp, the third-order section's banks, the replica and the comparator extracted from their layouts (capacitance only, parallel fingers merged), and the fifth-order section's banks, the bias, the vcm divider, the threshold divider and the standard cells on the schematic, with the kit's junction areas and estimated wire loads. Figures of earlier commits had only the op-amps extracted, and say "extracted op-amp". The sections Op-amp layout and Drawn banks, replica and comparator hold each drawn block by itself, the section Logic the SAR's routed layout, and the section Behavioural model the Verilog-A model.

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

After power-up, hold rst_n low until the supply and ibias are settled, then release it. The held code is 0 while rst_n is low, which puts the third-order section's cutoff at 5.25 MHz at typical (the model bench's transistor filter at code 0, tt, commit 562638c, extracted op-amp). A rising edge of start, taken after a two-flop synchronizer on clk, begins a search, so hold start high for at least two reference periods. Each of the four bits takes 12 reference periods: 2 to discharge the replica capacitor, 8 to charge it through the replica resistor from vref, 1 to compare the replica voltage with a fixed fraction of vref, and 1 to update the trial code. done rises 50 or 51 periods after start (50.6 periods, 2.109 us, tune bench at tt, commit 4bba5b7), and the held code on code<3:0> then drives every bank. The code stays until the next start or reset.

The comparator decides whether the replica's RC is below the target t/RC near 1 at the end of the 333 ns window. Its input is held at the threshold until the window ends and then joins the replica node. The replica's fixed capacitance is set so that the search rounds to the nearest code. The third-order section's banks are 0.43% larger than the replica's copy, which centres the tuned cutoff at typical against the op-amps' gain at 4 MHz, and the drawn banks' own parasitics take the rest. The fifth-order section's banks are fitted with the op-amps' gain and then made 5% larger, as the section Fifth-order section describes.

![Tuning search at tt](plots/search.png)

The plot shows one search at tt: the replica node against the comparator threshold, and the trial code below. Each label gives the bit under test, the trial code, the replica node less the threshold at the latch edge, and whether the bit was kept. Bit 3 is cleared at -5.6 mV, and bits 2, 1 and 0 are kept at +31.8, +13.3 and +5.3 mV, which holds code 7. The plot is made by `make plots` (search bench of `benches/datasheet.toml`, tt, no mismatch, commit 36ec23f, every drawn block extracted).

## Performance

### Eighth-order filter

All rows below come from `signoff run signoff/cascade.toml` inside the clean-clone run of `.ci/run` at commit d3515b6, with every drawn block extracted: all eight op-amps, the third-order section's banks, the replica and the comparator. Every figure is the same, to the digits printed here, as in the clean-clone run at commit 98edf35, before the rows with samples moved to one search a sample (the section Run time compares them). Rows with mismatch ran 10 fixed seeds at each of tt, slow (ss, 1.08 V, 125 C, passives wcs) and fast (ff, 1.32 V, -40 C, passives bcs). Every row is the project's own, with the limits of the plan's table of the cascade's rows. The verdict was SIGNOFF PASS.

| Quantity | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| -3 dB cutoff error after tuning | within ±5% | -1.03 to -0.67% | +4.28% at slow, seed 6 | cascade_tuned |
| Stopband, least attenuation 8 to 20 MHz | at least 70 dB | 77.21 dB | 76.43 dB at slow | cascade_tuned |
| Passband peaking below 3.6 MHz | at most 0.6 dB | 0.055 dB | 0.475 dB at slow | cascade_tuned |
| IM3, tones of 100 mV peak at 1 and 1.2 MHz | at most -60 dBc | -81.8 dBc | -70.2 dBc at fast | cascade_im3 |
| Input-referred noise at 1 MHz | at most 60 nV/rtHz | 55.7 nV/rtHz | | cascade_noise |
| Differential loop phase margin, each of the eight op-amps | at least 50 deg | 59.7 deg | 57.5 deg at fast | cascade_tuned |
| Common-mode loop phase margin, each of the eight op-amps | at least 50 deg | 56.8 deg | 54.1 deg at fast | cascade_tuned |
| Differential loop gain margin, each of the eight op-amps | at least 10 dB | 14.29 dB | 12.75 dB at fast | cascade_tuned |
| Supply power, tuning loop running | at most 8.0 mW | 7.60 mW | | cascade_power |
| Output common-mode error after a 5 us supply ramp | at most 50 mV | 3.5 mV | 7.3 mV at slow | cascade_startup |
| The same, with the third-order section started latched near vdd | at most 50 mV | 3.5 mV | 7.3 mV at slow | cascade_startup_latched |
| Bank gates that disagree with the held code | 0 | 0 | 0 at every corner | cascade_tune |
| Cutoff error, stretch | within ±3% | -1.03 to -0.67% | missed at slow, up to +4.28%, and at fast, down to -4.18% | cascade_tuned |
| IM3, stretch | at most -70 dBc | -81.8 dBc | | cascade_im3 |

The tt column gives the worst of the ten seeds at tt where the row has mismatch. The cutoff, stopband, peaking and margin rows read one AC response and the eight op-amps' loop gains after each search, in the cascade_tuned bench. At fast the cascade's gain falls from DC all the way to 3.6 MHz, so the peaking reads 0 dB there.

Against the run with only the op-amps drawn (commit e13202f), the drawn blocks moved the worst cutoff from +4.17 to +4.28% at slow and from -4.37 to -4.18% at fast, the stopband from 77.02 to 76.43 dB, IM3 at fast from -68.7 to -70.2 dBc and the gain margin from 11.91 to 12.75 dB. The cutoff at slow sits near 4% high in every seed. The third-order section alone is +2.1% there, and the fifth-order section's main pole pair, of Q 4.03, lifts the band edge further with the op-amps' larger phase lag at slow, which the code cannot take out because it scales frequency only. The design notes keep the attempts at it. The stretch row stays unmet and is listed in `signoff/pending`.

### Third-order section

All rows below come from `signoff run signoff/lpf.toml` inside the clean-clone run of `.ci/run` at commit d3515b6, with every drawn block extracted: the three op-amps, the banks, the replica and the comparator. Every figure is the same, to the digits printed here, as in the clean-clone run at commit 98edf35. Rows with mismatch ran 10 fixed seeds at each of tt, slow (ss, 1.08 V, 125 C, passives wcs) and fast (ff, 1.32 V, -40 C, passives bcs). The verdict was SIGNOFF PASS.

| Quantity | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| -3 dB cutoff error after tuning | within ±5% | +0.01 to +0.16% | +2.16% at slow | tuned |
| Stopband, least attenuation 8 to 20 MHz | at least 24 dB | 28.63 dB | 28.30 dB at slow | tuned |
| Passband peaking below 3.6 MHz | at most 0.6 dB | 0.24 dB | 0.43 dB at slow | tuned |
| IM3, tones of 100 mV peak at 1 and 1.2 MHz | at most -60 dBc | -91.1 dBc | -82.5 dBc at fast | tuned |
| Input-referred noise at 1 MHz | at most 60 nV/rtHz | 34.8 nV/rtHz | | tuned |
| Differential loop phase margin, each op-amp in the filter | at least 50 deg | 58.8 deg | 56.4 deg at fast | tuned |
| Common-mode loop phase margin, each op-amp in the filter | at least 50 deg | 55.6 deg | 52.9 deg at fast | tuned |
| Differential loop gain margin, each op-amp in the filter, the project's own row | at least 10 dB | 14.33 dB | 12.79 dB at fast | tuned |
| Supply power, tuning loop running | at most 4.5 mW | 3.46 mW | | tuned |
| Output common-mode error after a 5 us supply ramp | at most 50 mV | 3.5 mV | 7.3 mV at slow | startup |
| Model's cutoff against the transistors | within 3% | 0.63% | 0.79% at slow | model |
| Search time, start to done | 60 periods | 50.6 periods (2.109 us) | | tune |

The tt column gives the worst of the ten seeds at tt where the row has mismatch. Every row with mismatch reads the tuned bench, which makes one search a sample and then takes the power, the response, .noise, the loop gains and the two tones with the held code. The function rows read the short tune bench.

The noise figure is an estimate from .noise, because the tuning loop is clocked and ngspice has no periodic noise analysis. The loop is idle after done, so its clock does not reach the filter in use.

![Input-referred noise after tuning at tt](plots/noise.png)

The density comes from the noise_sweep bench of `benches/datasheet.toml`, a .noise run from 1 kHz to 10 MHz at 40 points a decade after a tuning search (tt, no mismatch, commit 36ec23f, every drawn block extracted), and is drawn by `make plots`. It includes the two 100 ohm source resistors. It reads 50.5 nV/rtHz at 100 kHz and 34.7 nV/rtHz at 1 MHz. Over the passband it integrates to 85.7 uV rms from 1 kHz to 4 MHz, and to 80.9 uV rms from 100 kHz to 4 MHz. Above the passband the input-referred density rises, because the gain falls towards the transmission zero near 8.4 MHz.

## Fifth-order section

The fifth-order section in `spice/lpf5.spice` simulates a doubly terminated ladder of shunt C1, series L2 with C2 across it, shunt C3, series L4 with C4 across it and shunt C5, with five leapfrog integrators built like those of the third-order section. C2 and C4 are cross-coupled capacitor banks, between the outputs of integrators 1 and 3 and of integrators 3 and 5. Its input resistors are R/2 a side, which makes its DC gain 0 dB and loads the third-order section's outputs with 9.6 kohm differential, close to the 10 kohm of that port. Integrators 2 and 4 have only their L bank as feedback, so two 0.84 pF capacitors across each of their pairs of virtual grounds take their feedback factor down, as in the third-order section's integrator 2. The top level `spice/lpf8_top.spice` joins the two sections, the tuner, both bias blocks and the vcm divider, with the ports of `spice/lpf_top.spice`.

### Prototype and banks

`sizing/ladder_banks.py` fits the ladder to a fifth-order elliptic response of 0.1 dB ripple and 55 dB of stopband with its ripple edge at 4.2 MHz, so that the section loses nothing at 4 MHz and the cascade's cutoff stays the third-order section's. You rerun it with `make sizing`, and `sizing/ladder_banks.py --write` writes the bank cells from it.

| Element | Prototype value, R = 1, ripple edge 1 rad/s |
|---|---|
| C1 | 0.9456 |
| L2 | 1.1018 |
| C2, across L2 | 0.2429 |
| C3 | 1.7612 |
| L4 | 1.2783 |
| C4, across L4 | 0.0878 |
| C5 | 1.0761 |

The transmission zeros lie at 8.119 and 12.539 MHz, and the pole pairs at 3.559 MHz (Q 0.99) and 4.538 MHz (Q 4.03). The lower zero comes first, in the branch of L2.

The op-amps' phase lag at 3 to 5 MHz lifts the gain of a pole pair of Q 4.03 near the band edge, and the shared code cannot correct it, because it scales frequency only (design review C1). So the script fits each bank with the op-amp's two-pole gain in every integrator, fitted at tt at the section's bias (A0 554, poles at 0.570 and 7.81 MHz, opamp_gain bench at 8 uA, commit eb2bfd6, extracted op-amp), and then makes every bank 5% larger, which moves the section's peak down at slow. Each bank is built of one unit capacitor, 3.25% of its value at code 7: 23 fixed units and a trim capacitor, and bits of 1, 2, 4 and 8 units, as in the third-order banks.

| Bank | Capacitor at code 7, ideal integrators | Capacitor at code 7, fitted and +5% | Unit capacitor | Code 0 to 15 |
|---|---|---|---|---|
| bank5_c1, C1 + C2 | 4.691 pF | 4.206 pF | 136.9 fF | 3.248 to 5.301 pF |
| bank5_l2, L2 | 4.349 pF | 7.583 pF | 246.8 fF | 5.855 to 9.558 pF |
| bank5_c3, C2 + C3 + C4 | 8.257 pF | 6.178 pF | 201.1 fF | 4.771 to 7.787 pF |
| bank5_l4, L4 | 5.046 pF | 5.523 pF | 179.8 fF | 4.265 to 6.962 pF |
| bank5_c5, C4 + C5 | 4.594 pF | 3.012 pF | 98.0 fF | 2.326 to 3.796 pF |
| bank5_c2, C2 coupling | 0.959 pF | 0.621 pF | 20.2 fF | 0.479 to 0.782 pF |
| bank5_c4, C4 coupling | 0.347 pF | 0.386 pF | 12.6 fF | 0.298 to 0.486 pF |

Every bit's switch is sized for R_on C of 0.124 ns at tt. The script also prints the cascade's figures from the same linear model, with ideal and with fitted op-amps (commit 562638c, not a transistor run):

| Op-amps in the model | Cutoff | Peaking below 3.6 MHz | Least attenuation, 8 to 20 MHz |
|---|---|---|---|
| Ideal | 4.004 MHz | 0.002 dB | 86.4 dB |
| Fitted at tt | 4.012 MHz | 0.180 dB | 73.5 dB |
| Fitted at slow | 4.175 MHz | 0.730 dB | 67.5 dB |
| Fitted at fast | 3.910 MHz | 0 dB | 76.5 dB |

The model holds both sections at code 7 with no parasitics, and it is harsher at slow than the transistors, which read 0.46 dB of peaking and 77.0 dB of stopband there with the loop's code. The design notes keep the fits that came before this one.

### Bias and power

The bias block `cells/bias5.spice` mirrors the bias cell's reference diode into one output for each of the five op-amps, 6.4 um of its 8 um at the same 4 um length. Each fifth-order op-amp then runs at 8 uA, 0.80 of the third-order section's 10 uA, inside the plan's 0.75 (noise and Q) to 0.89 (power).

| Part | Power at tt, tuning loop running | Run |
|---|---|---|
| Third-order section, tuning loop, bias and vcm divider | 3.37 mW | tuned bench of `signoff/lpf.toml`, tt, no mismatch, commit 36ec23f (`make merit`), drawn blocks extracted |
| Fifth-order section and its bias, the difference | 4.23 mW | |
| Eighth-order filter | 7.60 mW | cascade_power bench, tt, clean-clone sign-off run at commit d3515b6, drawn blocks extracted |

The SAR logic's switching power of the section Logic adds 55.9 uW during a search.

### Noise of each section

The cascade_noise bench runs .noise twice after the search: once at the cascade's output and once at the third-order section's output, both input-referred. The fifth-order section's share is the rest, because the third-order section's gain is 0 dB at 1 MHz (tt, commit e13202f, extracted op-amps).

| Part | Input-referred density at 1 MHz | Share of the noise power |
|---|---|---|
| Third-order section | 34.70 nV/rtHz | 39% |
| Fifth-order section | 43.58 nV/rtHz | 61% |
| Eighth-order filter | 55.71 nV/rtHz | |

The plan's budget was 35 and 45 nV/rtHz, 57 nV/rtHz in all.

### Response

![Tuned eighth-order filter at three corners](plots/cascade_response.png)

The plot is made and written by `make plots` (cascade_tune bench at tt, slow and fast, no mismatch, commit 36ec23f, every drawn block extracted). The tuned cutoffs are 3.966, 4.163 and 3.919 MHz, with 77.26, 76.49 and 77.99 dB of stopband. At every corner the least attenuation from 8 to 20 MHz lies between the upper zero and 20 MHz.

### Start-up

The cascade_startup bench ramps the supply, ibias and vref over 5 us, as the third-order section's startup bench does. The cascade_startup_latched bench starts the third-order section's op-amps latched, with their outputs near vdd, and holds the input common mode at the supply for 1 us, so the fifth-order section's inputs see the latched section's outputs. Neither section stays latched (commit e13202f, extracted op-amps).

| Bench | Corner | Code | Third-order output common mode, held | Fifth-order output common mode, then | Error at the end, third-order | Error at the end, fifth-order |
|---|---|---|---|---|---|---|
| cascade_startup | tt | 7 | | | 3.5 mV | 3.0 mV |
| cascade_startup | slow | 1 | | | 7.3 mV | 6.0 mV |
| cascade_startup | fast | 14 | | | 1.9 mV | 1.6 mV |
| cascade_startup_latched | tt | 7 | 1178 mV | 469 mV | 3.5 mV | 3.0 mV |
| cascade_startup_latched | slow | 1 | 1059 mV | 476 mV | 7.3 mV | 6.0 mV |
| cascade_startup_latched | fast | 14 | 1297 mV | 435 mV | 1.9 mV | 1.6 mV |

### Planted fault

The cascade's configuration applies `tests/faults/c4_coupling_straight.patch` to a copy, which wires the C4 coupling bank into integrator 5 straight where it must be crossed. The row cascade_function, the nominal stopband at every corner, catches it: 67.39 dB at slow against the 70 dB limit, and 67.97 and 68.40 dB at tt and fast (signoff run at commit e13202f), against 77.07 to 78.40 dB without the fault.

## Tuning over corners and crossings

Each run below is the tune bench without mismatch, with every drawn block extracted. The first three come from `signoff sim signoff/lpf.toml tune --corner tt,slow,fast --samples 0` at commit 98edf35, the crossings from `make crossing` (`benches/crossing.toml`) at the same commit. `make crossing` at commit 36ec23f read the same codes and figures, to the digits given here.

| Corner | Process, vdd, temperature, passives | Code | Cutoff error | Stopband | Peaking |
|---|---|---|---|---|---|
| tt | tt, 1.2 V, 25 C, typical | 7 | +0.12% | 28.65 dB | 0.23 dB |
| slow | ss, 1.08 V, 125 C, wcs | 1 | +2.12% | 28.31 dB | 0.42 dB |
| fast | ff, 1.32 V, -40 C, bcs | 14 | +0.88% | 28.95 dB | 0.13 dB |
| slow_cold | ss, 1.08 V, -40 C, wcs | 2 | -0.16% | 28.67 dB | 0.24 dB |
| fast_hot_low | ff, 1.08 V, 125 C, bcs | 13 | +0.39% | 28.43 dB | 0.25 dB |
| slow_fast_passives | ss, 1.08 V, 125 C, bcs | 13 | +1.47% | 28.34 dB | 0.31 dB |
| fast_slow_passives | ff, 1.32 V, -40 C, wcs | 2 | -0.85% | 28.78 dB | 0.13 dB |
| slow_passives_70c | tt, 1.2 V, 70 C, wcs | 2 | -1.59% | 28.51 dB | 0.29 dB |
| slow_cold_cm_low | slow_cold, input common mode -50 mV | 2 | -0.17% | 28.67 dB | 0.24 dB |
| slow_cold_cm_high | slow_cold, input common mode +50 mV | 2 | -0.15% | 28.67 dB | 0.24 dB |

With only the op-amps extracted (commits e13202f and 0abf259) the same runs read +0.55% at fast, +2.88% at slow_passives_70c (code 1) and about 0.6 dB more stopband at every corner.

The slow_passives_70c run is the case of design review R2 (RC factor near 1.22). The drawn blocks at each crossing, from the same `make crossing` run (extracted, no mismatch):

| Crossing | R_on C of bit 3, bank_c13, bank_l2, bank_c2 | bank_c2 bit 0 | Replica error, codes 0, 7, 15 | Comparator offset |
|---|---|---|---|---|
| slow_cold | 0.085, 0.081, 0.109 ns | 0.171 ns | -1.07, -0.77, -0.51% | -0.06 mV |
| fast_hot_low | 0.103, 0.098, 0.129 ns | 0.179 ns | +1.14, +0.84, +0.48% | -0.24 mV |
| slow_fast_passives | 0.130, 0.123, 0.166 ns | 0.251 ns | +0.75, +0.61, +0.41% | -0.06 mV |
| fast_slow_passives | 0.048, 0.046, 0.057 ns | 0.068 ns | -0.96, -0.70, -0.45% | -0.10 mV |
| slow_passives_70c | 0.095, 0.090, 0.116 ns | 0.161 ns | -0.95, -0.70, -0.45% | -0.08 mV |
| slow_cold_cm_low | 0.085, 0.081, 0.109 ns | 0.171 ns | -1.07, -0.77, -0.51% | -0.06 mV |
| slow_cold_cm_high | 0.085, 0.081, 0.109 ns | 0.171 ns | -1.07, -0.77, -0.51% | -0.06 mV |

Every bank's bit 3 stays under 0.2 ns at every crossing. The replica misses its 0.5% at the crossings as at slow and fast, up to +1.14% at fast_hot_low, while the tuned cutoff stays within 1.6% of 4 MHz at every crossing.

The tune bench also reads the replica node's capacitance at codes 0, 7 and 15 beside a filter bank's nominal value (design review R4). At tt the replica reads 4727, 6076 and 7617 fF against 4604, 5962 and 7514 fF for the bank's nominal (tune bench, tt, before commit 6402d96, drawn blocks extracted). The reading holds the comparator's input, which the compare period joins to the node, and the node sits at its rest level, not at the threshold, with dis held low for it. The replica's own row, from its charge up to the threshold, is in the section Drawn banks, replica and comparator.

![Tuned response at three corners](plots/response_corners.png)

The plot is made and written by `make plots` (tune bench at tt, 25 C, slow, 125 C, and fast, -40 C, no mismatch, commit 36ec23f, every drawn block extracted). The tuned cutoffs are 4.005, 4.085 and 4.035 MHz, with 28.65, 28.31 and 28.95 dB of stopband.

`make plots` also runs the tune bench at each of tt, slow and fast with the temperature set to -40, 25 and 125 C (`--at temp=-40,25,125`). Process, supply and passives stay those of the corner. The table gives the held code and the cutoff error of each run (no mismatch, commit 36ec23f, every drawn block extracted).

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 7, +0.78% | 7, +0.12% | 6, +1.35% |
| slow | 2, -0.16% | 2, -0.72% | 1, +2.12% |
| fast | 14, +0.88% | 14, +0.17% | 13, +0.16% |

![Tuned code against corner and temperature](plots/codes.png)

The code falls by one step from 25 to 125 C at every corner. rppd's resistance rises by about 1.7% over that range (170 ppm/K), and the loop takes capacitance out to hold RC.

## Start-up

You can ramp the supply, ibias and vref together from 0 V. The startup bench ramps all three over 5 us, with the input common mode at 0.30 of the ramping supply, then releases rst_n and starts a search. The startup_latched bench starts from the state in which the first cut latched, with every op-amp output at vdd - 70 mV and the op-amp inputs at 0.68 vdd, and holds the input common mode at the supply for the first microsecond. In both, done rises and the filter returns to its common mode. The runs below are the third-order section's, from the clean-clone sign-off run at commit e13202f, with the reworked op-amp extracted. The section Fifth-order section gives the cascade's.

| Bench | Corner | Code | Output common mode at start | Output common mode with the input at the supply | Output common-mode error at the end |
|---|---|---|---|---|---|
| startup | tt | 7 | | | 3.5 mV |
| startup | slow | 1 | | | 7.3 mV |
| startup | fast | 14 | | | 1.9 mV |
| startup_latched | tt | 7 | 1130 mV | 434 mV | 3.5 mV |
| startup_latched | slow | 1 | 1010 mV | 452 mV | 7.3 mV |
| startup_latched | fast | 14 | 1250 mV | 421 mV | 1.9 mV |

The limit on the error is 50 mV, in the row startup and in the row startup_latched of the project's own configuration.

## Reference impedance

You drive vref through the port's 100 ohm. Each further 100 ohm of reference impedance raises the tuned cutoff by about 0.15%. From 100 to 580 ohm the replica's margin at the last decision falls from 3.00 to 0.84 mV at tt (tuner bench, `signoff sim signoff/lpf.toml tuner --corner tt --at reference_resistance=100,580`, commit 5549cf9, schematic), which is 0.73% of RC at the planned slope of 2.94 mV for each 1%. The threshold divider loads vref too, so the error is below the 0.21% for each 100 ohm that the replica's 48 kohm alone would give. These runs predate the 9.6 kohm unit resistor, whose replica of 57.6 kohm alone gives 0.17% for each 100 ohm, and were not repeated. The code stays 7 at tt in both runs, so the tuned cutoff there moves only where a code boundary is crossed.

## Crossings

`make crossing` runs every block bench, the headroom bench, the tune, tuned, startup and startup_latched benches of the third-order section, and the cascade's cascade_tune and cascade_tuned benches, once at each crossing of `benches/crossing.toml`, and prints one table of every figure. The crossings slow_cold_cm_low and slow_cold_cm_high are slow_cold with the input common mode 50 mV below and above 0.30 vdd. Every run has the op-amp extracted (capacitance only, parallel fingers merged) and every other block on the schematic, without mismatch.

### Third-order section

The table below holds the main figures of `make crossing CROSSING_JOBS=3` at commit 36ec23f, with every drawn block extracted (the op-amps, the banks, the replica and the comparator), no mismatch. The tuned bench makes one search at each crossing and reads the power, noise, response, loop margins and IM3 from it.

| Bench | Crossing | Figures |
|---|---|---|
| opamp | slow_cold | noise_nv 7.977, dc_gain_db 60.26, inv_a_real_pct 0.4763, gbw_mhz 226.5 |
| opamp | fast_hot_low | noise_nv 11.2, dc_gain_db 41.9, inv_a_real_pct -0.24, gbw_mhz 142.8 |
| opamp | slow_fast_passives | noise_nv 11.65, dc_gain_db 51.69, inv_a_real_pct 0.3284, gbw_mhz 138.3 |
| opamp | fast_slow_passives | noise_nv 7.634, dc_gain_db 59.87, inv_a_real_pct 0.4325, gbw_mhz 248.4 |
| opamp | slow_passives_70c | noise_nv 10.23, dc_gain_db 54.49, inv_a_real_pct 0.5754, gbw_mhz 158 |
| opamp | slow_cold_cm_low | noise_nv 7.977, dc_gain_db 60.26, inv_a_real_pct 0.4763, gbw_mhz 226.5 |
| opamp | slow_cold_cm_high | noise_nv 7.977, dc_gain_db 60.26, inv_a_real_pct 0.4763, gbw_mhz 226.5 |
| opamp_headroom | slow_cold | headroom_mv 65.45 |
| opamp_headroom | fast_hot_low | headroom_mv -8.649 |
| opamp_headroom | slow_fast_passives | headroom_mv 66.67 |
| opamp_headroom | fast_slow_passives | headroom_mv 190.1 |
| opamp_headroom | slow_passives_70c | headroom_mv 113.3 |
| opamp_headroom | slow_cold_cm_low | headroom_mv 65.45 |
| opamp_headroom | slow_cold_cm_high | headroom_mv 65.45 |
| comparator_offset | slow_cold | offset_mv -0.06055 |
| comparator_offset | fast_hot_low | offset_mv -0.235 |
| comparator_offset | slow_fast_passives | offset_mv -0.05805 |
| comparator_offset | fast_slow_passives | offset_mv -0.0982 |
| comparator_offset | slow_passives_70c | offset_mv -0.08005 |
| comparator_offset | slow_cold_cm_low | offset_mv -0.06055 |
| comparator_offset | slow_cold_cm_high | offset_mv -0.06055 |
| bank_switch | slow_cold | ron_c_bit0_ns 0.09385, ron_c_ns 0.08522 |
| bank_switch | fast_hot_low | ron_c_bit0_ns 0.1146, ron_c_ns 0.1034 |
| bank_switch | slow_fast_passives | ron_c_bit0_ns 0.1462, ron_c_ns 0.1298 |
| bank_switch | fast_slow_passives | ron_c_bit0_ns 0.04947, ron_c_ns 0.04812 |
| bank_switch | slow_passives_70c | ron_c_bit0_ns 0.1041, ron_c_ns 0.0948 |
| bank_switch | slow_cold_cm_low | ron_c_bit0_ns 0.09385, ron_c_ns 0.08522 |
| bank_switch | slow_cold_cm_high | ron_c_bit0_ns 0.09385, ron_c_ns 0.08522 |
| bank_switch_l2 | slow_cold | ron_c_bit0_ns 0.08917, ron_c_ns 0.08075 |
| bank_switch_l2 | fast_hot_low | ron_c_bit0_ns 0.109, ron_c_ns 0.098 |
| bank_switch_l2 | slow_fast_passives | ron_c_bit0_ns 0.1392, ron_c_ns 0.123 |
| bank_switch_l2 | fast_slow_passives | ron_c_bit0_ns 0.04668, ron_c_ns 0.04565 |
| bank_switch_l2 | slow_passives_70c | ron_c_bit0_ns 0.09887, ron_c_ns 0.08984 |
| bank_switch_l2 | slow_cold_cm_low | ron_c_bit0_ns 0.08917, ron_c_ns 0.08075 |
| bank_switch_l2 | slow_cold_cm_high | ron_c_bit0_ns 0.08917, ron_c_ns 0.08075 |
| bank_switch_c2 | slow_cold | ron_c_bit0_ns 0.1714, ron_c_ns 0.1091 |
| bank_switch_c2 | fast_hot_low | ron_c_bit0_ns 0.1786, ron_c_ns 0.129 |
| bank_switch_c2 | slow_fast_passives | ron_c_bit0_ns 0.2512, ron_c_ns 0.1662 |
| bank_switch_c2 | fast_slow_passives | ron_c_bit0_ns 0.06786, ron_c_ns 0.05666 |
| bank_switch_c2 | slow_passives_70c | ron_c_bit0_ns 0.1614, ron_c_ns 0.1161 |
| bank_switch_c2 | slow_cold_cm_low | ron_c_bit0_ns 0.1714, ron_c_ns 0.1091 |
| bank_switch_c2 | slow_cold_cm_high | ron_c_bit0_ns 0.1714, ron_c_ns 0.1091 |
| replica_capacitance | slow_cold | worst_error_pct -1.065 |
| replica_capacitance | fast_hot_low | worst_error_pct 1.14 |
| replica_capacitance | slow_fast_passives | worst_error_pct 0.7464 |
| replica_capacitance | fast_slow_passives | worst_error_pct -0.9556 |
| replica_capacitance | slow_passives_70c | worst_error_pct -0.9498 |
| replica_capacitance | slow_cold_cm_low | worst_error_pct -1.065 |
| replica_capacitance | slow_cold_cm_high | worst_error_pct -1.065 |
| ladder | slow_cold | fc_mhz 3.336, dc_gain_db -0.1888, peaking_db 0.1741, stopband_db 28.93 |
| ladder | fast_hot_low | fc_mhz 4.821, dc_gain_db -0.3957, peaking_db 0.3331, stopband_db 24.06 |
| ladder | slow_fast_passives | fc_mhz 4.879, dc_gain_db -0.2598, peaking_db 0.4225, stopband_db 23.72 |
| ladder | fast_slow_passives | fc_mhz 3.321, dc_gain_db -0.1876, peaking_db 0.1011, stopband_db 29.03 |
| ladder | slow_passives_70c | fc_mhz 3.284, dc_gain_db -0.2072, peaking_db 0.2128, stopband_db 28.78 |
| ladder | slow_cold_cm_low | fc_mhz 3.335, dc_gain_db -0.1904, peaking_db 0.1741, stopband_db 28.93 |
| ladder | slow_cold_cm_high | fc_mhz 3.336, dc_gain_db -0.1872, peaking_db 0.1742, stopband_db 28.93 |
| tuner | slow_cold | code 2, margin_last_mv -3.057 |
| tuner | fast_hot_low | code 13, margin_last_mv 4.893 |
| tuner | slow_fast_passives | code 13, margin_last_mv 3.999 |
| tuner | fast_slow_passives | code 2, margin_last_mv -2.482 |
| tuner | slow_passives_70c | code 2, margin_last_mv -8.015 |
| tuner | slow_cold_cm_low | code 2, margin_last_mv -3.057 |
| tuner | slow_cold_cm_high | code 2, margin_last_mv -3.057 |
| tune | slow_cold | code 2, gate_errors 0, fc_mhz 3.994, fc_error_pct -0.1621, dc_gain_db -0.1896, peaking_db 0.2389, stopband_db 28.67 |
| tune | fast_hot_low | code 13, gate_errors 0, fc_mhz 4.016, fc_error_pct 0.3906, dc_gain_db -0.4064, peaking_db 0.2486, stopband_db 28.43 |
| tune | slow_fast_passives | code 13, gate_errors 0, fc_mhz 4.059, fc_error_pct 1.466, dc_gain_db -0.2617, peaking_db 0.3107, stopband_db 28.34 |
| tune | fast_slow_passives | code 2, gate_errors 0, fc_mhz 3.966, fc_error_pct -0.8511, dc_gain_db -0.2483, peaking_db 0.126, stopband_db 28.78 |
| tune | slow_passives_70c | code 2, gate_errors 0, fc_mhz 3.936, fc_error_pct -1.594, dc_gain_db -0.2269, peaking_db 0.2876, stopband_db 28.51 |
| tune | slow_cold_cm_low | code 2, gate_errors 0, fc_mhz 3.993, fc_error_pct -0.1694, dc_gain_db -0.1912, peaking_db 0.2388, stopband_db 28.67 |
| tune | slow_cold_cm_high | code 2, gate_errors 0, fc_mhz 3.994, fc_error_pct -0.1549, dc_gain_db -0.188, peaking_db 0.2389, stopband_db 28.67 |
| tuned | slow_cold | code 2, gate_errors 0, total_mw 2.833, input_nv 31.16, fc_mhz 3.994, fc_error_pct -0.1621, dc_gain_db -0.1896, peaking_db 0.2389, stopband_db 28.67, pm_deg 63.57, gm_db 12.8, cm_pm_deg 59.68, im3_dbc -96.28 |
| tuned | fast_hot_low | code 13, gate_errors 0, total_mw 3.045, input_nv 40.35, fc_mhz 4.016, fc_error_pct 0.3906, dc_gain_db -0.4064, peaking_db 0.2486, stopband_db 28.43, pm_deg 55.96, gm_db 15.85, cm_pm_deg 51.76, im3_dbc -80.47 |
| tuned | slow_fast_passives | code 13, gate_errors 0, total_mw 2.893, input_nv 41.04, fc_mhz 4.059, fc_error_pct 1.466, dc_gain_db -0.2617, peaking_db 0.3107, stopband_db 28.34, pm_deg 54.91, gm_db 16.09, cm_pm_deg 49.87, im3_dbc -92.2 |
| tuned | fast_slow_passives | code 2, gate_errors 0, total_mw 3.973, input_nv 30.62, fc_mhz 3.966, fc_error_pct -0.8511, dc_gain_db -0.2483, peaking_db 0.126, stopband_db 28.78, pm_deg 63.77, gm_db 11.84, cm_pm_deg 61.78, im3_dbc -76.43 |
| tuned | slow_passives_70c | code 2, gate_errors 0, total_mw 3.371, input_nv 38.84, fc_mhz 3.936, fc_error_pct -1.594, dc_gain_db -0.2269, peaking_db 0.2876, stopband_db 28.51, pm_deg 61.86, gm_db 14.82, cm_pm_deg 58.96, im3_dbc -82.34 |
| tuned | slow_cold_cm_low | code 2, gate_errors 0, total_mw 2.834, input_nv 31.15, fc_mhz 3.993, fc_error_pct -0.1694, dc_gain_db -0.1912, peaking_db 0.2388, stopband_db 28.67, pm_deg 63.56, gm_db 12.82, cm_pm_deg 59.68, im3_dbc -98.27 |
| tuned | slow_cold_cm_high | code 2, gate_errors 0, total_mw 2.831, input_nv 31.16, fc_mhz 3.994, fc_error_pct -0.1549, dc_gain_db -0.188, peaking_db 0.2389, stopband_db 28.67, pm_deg 63.57, gm_db 12.79, cm_pm_deg 59.69, im3_dbc -93.42 |
| startup | slow_cold | code 2, gate_errors 0, cm_error_mv 2.873 |
| startup | fast_hot_low | code 13, gate_errors 0, cm_error_mv 9.949 |
| startup | slow_fast_passives | code 13, gate_errors 0, cm_error_mv 7.274 |
| startup | fast_slow_passives | code 2, gate_errors 0, cm_error_mv 1.947 |
| startup | slow_passives_70c | code 2, gate_errors 0, cm_error_mv 4.957 |
| startup | slow_cold_cm_low | code 2, gate_errors 0, cm_error_mv 4.221 |
| startup | slow_cold_cm_high | code 2, gate_errors 0, cm_error_mv 2.868 |
| startup_latched | slow_cold | code 2, gate_errors 0, held_cm_mv 491.1, cm_error_mv 2.873 |
| startup_latched | fast_hot_low | code 13, gate_errors 0, held_cm_mv 362.5, cm_error_mv 9.951 |
| startup_latched | slow_fast_passives | code 13, gate_errors 0, held_cm_mv 451.7, cm_error_mv 7.274 |
| startup_latched | fast_slow_passives | code 2, gate_errors 0, held_cm_mv 420.9, cm_error_mv 1.951 |
| startup_latched | slow_passives_70c | code 2, gate_errors 0, held_cm_mv 420.8, cm_error_mv 4.959 |
| startup_latched | slow_cold_cm_low | code 2, gate_errors 0, held_cm_mv 474.4, cm_error_mv 4.22 |
| startup_latched | slow_cold_cm_high | code 2, gate_errors 0, held_cm_mv 499.5, cm_error_mv 2.869 |

The opamp, opamp_headroom, comparator_offset, bank_switch, replica_capacitance and tuner benches take no input common mode, so their slow_cold_cm_low and slow_cold_cm_high figures equal slow_cold's. The ladder bench holds its code, so it shows the RC spread that the loop takes out.

The figures below miss a limit or a budget of the plan at a crossing. Each stands in `signoff/pending`.

| Bench | Crossing | Figure | Limit |
|---|---|---|---|
| tuned | slow_fast_passives | cm_pm_deg 49.87 deg, the least common-mode margin of the three op-amps | the cm_phase_margin row's 50 deg, held at tt, slow and fast |
| opamp_headroom | fast_hot_low | headroom_mv -8.6 mV, first-stage NMOS loads | the plan's 50 mV |
| opamp | every crossing | gbw_mhz 138 to 248, dc_gain_db 41.9 at fast_hot_low, inv_a_real_pct up to 0.58% (slow_passives_70c) | the plan's 300 MHz, 55 dB and 0.33% |

The common-mode margin at slow_fast_passives read 50.48 deg at commit 0abf259 with only the op-amps extracted (stability bench), and reads 0.6 deg less now that the banks, replica and comparator are drawn and extracted and the banks' pre-distortion is refitted for them. The rows of the specification hold at tt, slow and fast, and the crossings are outside sign-off, so the crossing stands as a listed miss and was not mended here.

### Eighth-order filter

The table below holds the cascade's figures from the same `make crossing` run (commit 36ec23f, every drawn block extracted, no mismatch). The cascade_tuned bench reads the response and the loop gains of the eight op-amps after one search.

| Bench | Crossing | Figures |
|---|---|---|
| cascade_tune | slow_cold | code 2, gate_errors 0, fc_error_pct -0.9775, peaking_db 0.0518, stopband_db 77.81 |
| cascade_tune | fast_hot_low | code 13, gate_errors 0, fc_error_pct 0.00891, peaking_db 0.09204, stopband_db 76.16 |
| cascade_tune | slow_fast_passives | code 13, gate_errors 0, fc_error_pct 1.809, peaking_db 0.1988, stopband_db 75.77 |
| cascade_tune | fast_slow_passives | code 2, gate_errors 0, fc_error_pct -3.407, peaking_db 0, stopband_db 78.29 |
| cascade_tune | slow_passives_70c | code 2, gate_errors 0, fc_error_pct -1.505, peaking_db 0.1758, stopband_db 77.22 |
| cascade_tune | slow_cold_cm_low | code 2, gate_errors 0, fc_error_pct -0.983, peaking_db 0.05193, stopband_db 77.81 |
| cascade_tune | slow_cold_cm_high | code 2, gate_errors 0, fc_error_pct -0.9717, peaking_db 0.05169, stopband_db 77.81 |
| cascade_tuned | slow_cold | code 2, gate_errors 0, fc_error_pct -0.9775, peaking_db 0.0518, stopband_db 77.81, pm_deg 64.18, gm_db 12.76, cm_pm_deg 61.07, cm_gm_db 25.04 |
| cascade_tuned | fast_hot_low | code 13, gate_errors 0, fc_error_pct 0.00891, peaking_db 0.09204, stopband_db 76.16, pm_deg 56.86, gm_db 15.96, cm_pm_deg 53.41, cm_gm_db 19.45 |
| cascade_tuned | slow_fast_passives | code 13, gate_errors 0, fc_error_pct 1.809, peaking_db 0.1988, stopband_db 75.77, pm_deg 55.79, gm_db 16.2, cm_pm_deg 52.02, cm_gm_db 19.09 |
| cascade_tuned | fast_slow_passives | code 2, gate_errors 0, fc_error_pct -3.407, peaking_db 0, stopband_db 78.29, pm_deg 64.63, gm_db 11.8, cm_pm_deg 62.71, cm_gm_db 25.12 |
| cascade_tuned | slow_passives_70c | code 2, gate_errors 0, fc_error_pct -1.505, peaking_db 0.1758, stopband_db 77.22, pm_deg 62.66, gm_db 14.83, cm_pm_deg 60.27, cm_gm_db 23.57 |
| cascade_tuned | slow_cold_cm_low | code 2, gate_errors 0, fc_error_pct -0.983, peaking_db 0.05193, stopband_db 77.81, pm_deg 64.18, gm_db 12.78, cm_pm_deg 61.07, cm_gm_db 25.04 |
| cascade_tuned | slow_cold_cm_high | code 2, gate_errors 0, fc_error_pct -0.9717, peaking_db 0.05169, stopband_db 77.81, pm_deg 64.18, gm_db 12.75, cm_pm_deg 61.07, cm_gm_db 25.04 |

Every run reaches done, and the cutoff, stopband, peaking and the three loop margins meet the cascade's rows at every crossing. The cutoff spans -3.41% at fast_slow_passives to +1.81% at slow_fast_passives, the least stopband is 75.77 dB (slow_fast_passives), the least common-mode margin 52.02 deg (slow_fast_passives) and the least gain margin 11.80 dB (fast_slow_passives).

## Monte Carlo

`make montecarlo MONTECARLO_JOBS=4` runs the third-order section's tuned bench with 30 fixed mismatch seeds at each of tt, slow and fast, outside CI, and prints each figure's spread. Each run makes one search and reads every figure of the table from it. The run below is at commit 36ec23f, with every drawn block extracted (the op-amps, the banks, the replica and the comparator). It took 24.5 minutes with four runs at a time, beside `make crossing` and `make model-records`.

| Figure | Corner | Mean | Sigma | Least | Most |
|---|---|---|---|---|---|
| Cutoff error | tt | +0.052% | 0.067% | -0.102% | +0.175% |
| Cutoff error | slow | +2.044% | 0.070% | +1.888% | +2.169% |
| Cutoff error | fast | -0.182% | 1.148% | -1.567% | +0.924% |
| Stopband | tt | 28.65 dB | 0.02 dB | 28.60 dB | 28.68 dB |
| Stopband | slow | 28.31 dB | 0.02 dB | 28.27 dB | 28.36 dB |
| Stopband | fast | 28.97 dB | 0.04 dB | 28.90 dB | 29.04 dB |
| Peaking | tt | 0.233 dB | 0.004 dB | 0.221 dB | 0.241 dB |
| Peaking | slow | 0.420 dB | 0.006 dB | 0.404 dB | 0.431 dB |
| Peaking | fast | 0.135 dB | 0.012 dB | 0.117 dB | 0.153 dB |
| Differential phase margin | tt | 59.21 deg | 0.16 deg | 58.82 deg | 59.57 deg |
| Differential phase margin | slow | 61.47 deg | 0.14 deg | 61.12 deg | 61.81 deg |
| Differential phase margin | fast | 56.85 deg | 0.19 deg | 56.38 deg | 57.23 deg |
| Common-mode phase margin | tt | 56.54 deg | 0.52 deg | 55.62 deg | 57.45 deg |
| Common-mode phase margin | slow | 57.23 deg | 0.42 deg | 56.52 deg | 57.97 deg |
| Common-mode phase margin | fast | 54.07 deg | 0.63 deg | 52.87 deg | 55.23 deg |
| Differential gain margin | tt | 14.45 dB | 0.12 dB | 14.23 dB | 14.65 dB |
| Differential gain margin | slow | 15.95 dB | 0.10 dB | 15.79 dB | 16.12 dB |
| Differential gain margin | fast | 12.98 dB | 0.14 dB | 12.69 dB | 13.25 dB |
| IM3, 100 mV tones | tt | -91.4 dBc | 0.2 dBc | -92.1 dBc | -91.0 dBc |
| IM3, 100 mV tones | slow | -84.3 dBc | 0.2 dBc | -84.9 dBc | -83.9 dBc |
| IM3, 100 mV tones | fast | -91.1 dBc | 10.0 dBc | -102.8 dBc | -82.3 dBc |
| Input noise at 1 MHz | tt | 34.73 nV/rtHz | 0.04 nV/rtHz | 34.65 nV/rtHz | 34.85 nV/rtHz |
| Input noise at 1 MHz | slow | 43.09 nV/rtHz | 0.05 nV/rtHz | 42.99 nV/rtHz | 43.22 nV/rtHz |
| Input noise at 1 MHz | fast | 28.82 nV/rtHz | 0.04 nV/rtHz | 28.76 nV/rtHz | 28.92 nV/rtHz |
| Supply power, tuning loop running | tt | 3.365 mW | 0.038 mW | 3.299 mW | 3.459 mW |
| Supply power, tuning loop running | slow | 2.882 mW | 0.027 mW | 2.837 mW | 2.949 mW |
| Supply power, tuning loop running | fast | 3.968 mW | 0.051 mW | 3.876 mW | 4.094 mW |

The code is 7 in every seed at tt and 1 at slow. At fast it is 14 in 17 seeds and 15 in 13 (with only the op-amps drawn, at commit 562638c, 14 in 27 and 15 in three), and the seeds at code 15 sit one code step below the others: -1.57 to -1.36% against +0.65 to +0.92%. Code 15 leaves no bit off, so no off-bit keeper carries charge across the swing, and IM3 there reads -101.9 dBc at worst against -82.3 dBc at code 14; the sigma of IM3 at fast is that split. Every seed meets the limits of every row of `signoff/lpf.toml` that these figures bear on. Before the op-amp's rework the gain margin was 5.75 to 6.38 dB at fast (commit 64cad5d).

The cascade has no Monte Carlo run of its own beyond its sign-off's 10 seeds at each corner, in the section Performance.

## Current budget

| Block | Current at tt | Run |
|---|---|---|
| Each op-amp of the third-order section, 10 uA of bias | 0.85 mA | opamp bench, tt, commit 562638c, extracted op-amp |
| Tuning loop, analog part, during the search | 31.6 uA | tuner bench, tt, commit 758f803 |
| Third-order section with the tuning loop running | 2.88 mA (3.46 mW), the worst of 10 seeds | tuned bench, tt, clean-clone sign-off run at commit d3515b6, drawn blocks extracted |
| The same, without mismatch | 2.81 mA (3.37 mW) | tuned bench, tt, commit 36ec23f (`make merit`), drawn blocks extracted |
| Eighth-order filter with the tuning loop running | 6.33 mA (7.60 mW) | cascade_power bench, tt, clean-clone sign-off run at commit d3515b6, drawn blocks extracted |

The fifth-order section with its bias takes the difference of the two runs without mismatch, 3.52 mA, about 0.70 mA for each of its op-amps at 8 uA. The SAR logic's switching power is not seen in co-simulation and is not included here. The section Logic gives it from the routed netlist, 55.9 uW during a search.

## Logic

The tuning search in `rtl/tune_sar.sv` runs on the 24 MHz reference clock. start passes through two flops and the search begins on its synchronized rising edge, so you hold start high for at least two reference periods. rst_n clears every register at once, and its release reaches them two clock edges later. The comparator's decision is registered once at the end of each compare period, and the result, the trial code and the held code read that register. done rises 50 or 51 periods after start (50.6 periods, 2.109 us, in the tune bench at tt, commit 4bba5b7, schematic with the extracted op-amp).

The tests run in Icarus on the RTL, from `signoff sim signoff/lpf.toml sar_bench sar_reset` at commit 3e0bcdb.

| Test | What it does | Result |
|---|---|---|
| sar_bench | searches every code against a loop model, then steps start across a whole period in 16 steps and across a rising edge from -1.5 to +1.5 ns in 0.1 ns steps; within 1 ns of the edge the synchronizer's first stage settles each way in turn | 0 failures in 102 searches |
| sar_reset | drives random inputs before and during reset, then releases reset from -1.5 to +1.5 ns around a rising edge in 0.25 ns steps, both ways within 1 ns, each followed by 40 periods of random searches | 0 unknown outputs in 1968 checks |

The search goes through the kit's stock OpenROAD flow with `make flow` (or the sar_flow bench), which works in `build/flow`. The flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together with a 5% derate, early and late. The constraints in `flow/tune_sar.sdc` time the comparator's half period: latch leaves on the falling edge with 4 ns to its pin, the comparator and its buffers are given 10 ns, and cmp's path to the decision register has the rest. start and rst_n are asynchronous, with a 5 ns bound to their first flop and no hold check. The figures below come from the routed layout with its extracted parasitics, from `signoff sim signoff/lpf.toml sar_flow` at commit 3e0bcdb.

| Item | Result | Limit |
|---|---|---|
| Cells | 168 cells of 2976 um2, 28 of them flops | |
| Die | 113.5 by 113.5 um, with the power ring's margin | |
| Routing, antenna and DRC violations | 0 | 0 |
| Worst setup slack | 3.03 ns at slow, latch to its pin | at least 0 ns |
| Worst hold slack | 0.19 ns at fast | at least 0 ns |

The DRC count uses the kit's minimal deck without its density rules, which a chip meets after its fill.

`make logic_power` simulates the routed netlist in Icarus with the kit's cell models against the loop model, records a search and as long an idle stretch after done, and has OpenROAD report the power of each with the typical Liberty (1.2 V, 25 C) and the extracted parasitics. The run below is at commit 3e0bcdb, on the routed layout.

| Stretch | SAR power at 24 MHz |
|---|---|
| Search, start to done, 50 periods | 55.9 uW |
| Idle after done, clock running | 48.5 uW |

The power row under Performance and the whole-filter row of the current budget come from the tuned bench's search, which simulates the analog part and the tuner's kit-cell drivers at transistor level while the search logic runs in co-simulation and draws no supply current. They do not hold the figures above. Added to the power row's 3.46 mW (tuned bench, tt, worst of 10 seeds, clean-clone sign-off run at commit d3515b6), the search's 55.9 uW gives 3.51 mW against the 4.5 mW limit. Most of the idle power is the clock at the flops, which keeps running after done.

## Figures of merit

The figures below are the third-order section's, at tt, with every drawn block extracted (the op-amps, the banks, the replica and the comparator) and every other block on the schematic. The eighth-order filter's were not run, because its IM3 at large tones has no record. N = 3 is the section's order, fc the tuned -3 dB cutoff and P the supply power after done, with the tuning loop idle but biased. The dynamic range DR is the rms of one tone at the level that gives -60 dBc IM3, against the integrated input noise from 1 kHz to 4 MHz, as a power ratio. You can rerun every figure with `make merit`.

| Figure | Value | Run |
|---|---|---|
| P, supply power after done | 3.378 mW | tuned bench (idle_mw), tt, commit 36ec23f |
| fc, tuned cutoff | 4.005 MHz, code 7 | tuned bench, tt, commit 36ec23f |
| Input noise, 1 kHz to 4 MHz | 85.7 uV rms | noise_sweep bench, tt, commit 36ec23f |
| Tone level for -60 dBc IM3, each tone | 330 mV peak | tuned bench, tt, commit 36ec23f |
| Energy per pole, P/(N fc) | 281 pJ | from the rows above |
| Dynamic range, DR | 68.7 dB | from the rows above |
| Figure of merit, P/(N fc DR) | 37.9 aJ | from the rows above |

The rows above come from `make merit` at commit 36ec23f, which runs the tuned bench at tt with tones of 300, 330 and 360 mV peak each, one search a run, and takes power and cutoff from the first run. The 200 and 400 mV points come from `make model-records` at the same commit.

| Tone, peak each | 200 mV | 300 mV | 330 mV | 360 mV | 400 mV |
|---|---|---|---|---|---|
| IM3 | -83.0 dBc | -71.0 dBc | -60.0 dBc | -43.4 dBc | -31.1 dBc |

IM3 rises about 2 dB for each dB of tone up to 300 mV, then steeply, as the filter begins to clip. At 400 mV the output held third-order products of 10 to 22 mV near 3 MHz in the 8 kohm design (commit f286699). The level of -60 dBc is interpolated in dB between 330 and 360 mV, so it lies at the onset of clipping and not on the third-order slope. Against the 8 kohm design (34.2 aJ, commit aadea8c) the 9.6 kohm unit resistor raised the integrated noise from 81.8 to 85.2 uV rms. The reworked op-amp took the figure of merit from 37.0 aJ (commit 64cad5d) to 37.6 aJ (commit 562638c, only the op-amps extracted), and with the drawn banks, replica and comparator extracted it reads 37.9 aJ, with 85.7 against 85.5 uV rms of noise. The SAR's switching power is not included.

## Area

The third-order section's op-amps, banks, replica and comparator are drawn, and their areas below are the drawn outlines (`signoff run` of each block's configuration inside the clean-clone run of `.ci/run` at commit 98edf35).

| Drawn block | Each | Count in the third-order section | Area |
|---|---|---|---|
| opamp | 9,788 um2 | 3 | 0.0294 mm2 |
| bank_c13 | 20,737 um2 | 4 | 0.0829 mm2 |
| bank_l2 | 19,986 um2 | 2 | 0.0400 mm2 |
| bank_c2 | 6,672 um2 | 4 | 0.0267 mm2 |
| replica | 23,477 um2 | 1 | 0.0235 mm2 |
| comparator | 4,697 um2 | 1 | 0.0047 mm2 |
| All drawn blocks | | | 0.2072 mm2 |

The drawn banks take 0.150 mm2, against 0.057 mm2 that the estimate below gives for every passive part outside the op-amps, so the plan's 0.06 mm2 of passives is missed by the banks alone (listed in `signoff/pending`). Only a quarter of a bank's outline is MIM: bank_c13 holds 4,940 um2 of plate in 20,737 um2. The dummy ring takes 33 of its 72 slots, the units stand 1.8 um apart for the wide-Metal5 and TopMetal1 spaces, and every pair of rows has a gap of buses and shields between them. The unit resistors of the integrators, the threshold divider, the vcm divider, the bias and the wiring between blocks are not drawn, and the fifth-order section's banks are estimates too.

The estimate sums the passives from the netlists with `sizing/area.py`, with 24% for MIM enclosure and spacing and an estimated 50% for rppd heads and spacing, and `sizing/mim_array.py` recounts the MIM overhead of each array from the kit's rules. Both run with `make sizing` (commit 562638c), for the third-order section's top level, the fifth-order section and the eighth-order top level.

| Part | Third-order section (lpf_top) | Fifth-order section (lpf5) | Eighth-order filter (lpf8_top) |
|---|---|---|---|
| Passives outside the op-amps, 24% MIM overhead | 0.0570 mm2 | 0.0671 mm2 | 0.1241 mm2 |
| The same with the banks drawn as dense arrays on a shared plate | 0.0571 mm2 | 0.0673 mm2 | 0.1244 mm2 |
| The same with the banks placed as the kit's PCells side by side | 0.0633 mm2 | 0.0757 mm2 | 0.1390 mm2 |
| Drawn op-amps, 9,788 um2 each | 3, 0.0294 mm2 | 5, 0.0489 mm2 | 8, 0.0783 mm2 |
| Passives outside the op-amps with the drawn op-amps | 0.0863 mm2 | 0.1160 mm2 | 0.2024 mm2 |

The tuner, replica, threshold and vcm divider count once, in the third-order section's column and in the eighth-order column. The fifth-order column holds its section alone, with the four 0.84 pF capacitors across the virtual grounds of integrators 2 and 4 and its input resistors. The 9.6 kohm unit resistor brought the estimate from 0.0664 mm2 at 8 kohm, and costs 1.5 nV/rtHz of input noise (34.70 against 33.16 nV/rtHz at tt, noise bench, extracted op-amp). The design notes keep the attempts. The estimate at commit 562638c holds the banks' earlier units of 11.375, 11.065 and 3.865 um.

## Run time

Every filter bench spends most of its time in the tuning transient, and the IM3 bench also in its tones. The changes below, at commits 842f7ed and 446b8ee, cut both without moving a figure.

| Change | Where | Effect on the search transient at tt |
|---|---|---|
| KLU in place of Sparse | every filter deck but noise, whose analysis refuses KLU | 110 s to 77 s of CPU time, the same 6614 time points |
| Stop 60 ns after done, through a delayed copy of done | `benches/include/tuning.control`, `benches/include/fixture.inc`; power, startup and startup_latched keep the whole window | 5681 time points, 69 s |
| xtrtol = 7, ngspice's usual truncation tolerance, which it drops to 1 where XSPICE devices are present | every filter deck | 3921 time points, 52 s |
| IM3 tones in a second transient with the held code, 2 us of settling and a 5 us window at 1 ns | `benches/im3.sp` | one run from 511 s to about 120 s of CPU time |
| The tones at a 2 ns step with the clock held at 0 V | `benches/im3.sp`, commit 446b8ee; after done the clock reaches only the idle search logic's input bridge | one run from 152 s to 89 s, wall time of `signoff sim` at tt with two runs at once |

The CPU times come from ngspice alone on the run's deck of the tune bench at tt, on this machine while it was shared, so they compare with each other and not with CI.

The tune bench with 10 seeds at each of tt, slow and fast, and the three runs without mismatch, gave the same code in all 33 runs after the change as in the sign-off run of commit ca412a5 before it (same circuits, same seeds), and the same cutoff error within 0.00001 percentage points (`signoff sim signoff/lpf.toml tune --corner tt,slow,fast --samples 10` at commit 842f7ed's files, extracted op-amp). The worst stays +2.012% at slow, seed 6. The other benches, single runs without mismatch:

| Figure | Bench | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| pm_deg | stability | 63.49 | 63.49 | 66.62 | 66.62 | 60.01 | 60.01 |
| cm_pm_deg | stability | 59.57 | 59.57 | 60.37 | 60.37 | 56.62 | 56.62 |
| input_nv | noise | 33.159 | 33.159 | | 41.187 | | 27.509 |

Before is c78ac89, after is 842f7ed, both with the extracted op-amp. Stability and noise at tt moved by less than their last printed digit.

IM3 moved, because the old single transient of 9.7 us read a floor of the Sparse solver. At 100 mV a tone at tt it read -90.08 dBc with Sparse and -93.31 dBc with KLU, and the second transient reads -93.11, -93.12 and -93.08 dBc at steps of 0.25, 0.5 and 1 ns. Far above that floor, at slow, the two benches agree within 0.7 dB.

| Tone, corner | Single transient, Sparse, c78ac89 | Second transient, KLU, 842f7ed |
|---|---|---|
| 100 mV, tt | -90.08 dBc | -93.08 dBc |
| 200 mV, tt | -81.05 dBc | -85.58 dBc |
| 100 mV, slow | -84.44 dBc | -85.09 dBc |
| 200 mV, slow | -71.37 dBc | -71.69 dBc |

At commit 446b8ee the tone transient takes a 2 ns step with the idle clock held. The im3 bench then reads -93.11 dBc at tt and -85.10 dBc at slow, against -93.09 and -85.06 dBc at 1 ns with the clock running. A 2 ns step with the clock running read -93.04, -85.10 and -79.44 dBc at tt, slow and fast (`signoff sim`, no mismatch).

The second transient's runs in this table are without xtrtol. With it, the im3 bench reads -93.09 dBc at tt, -85.06 dBc at slow and -79.41 dBc at fast (commit b325f0c, whose benches are those of 842f7ed). The stability and noise runs after the change are of the same commit.

### One search a sample

Each filter configuration makes one tuning search for each corner and sample that a row needs, and reads every row of that corner and sample in the same run (design review N3). In `signoff/lpf.toml` the `tuned` bench runs the search over its whole window, which gives the supply power during and after it, and then, with the held code on the same mismatch sample, the AC response, .noise at 1 MHz, the loop gains of the three op-amps and the two-tone transient, each with the settings of the bench that it replaces. In `signoff/cascade.toml` the `cascade_tuned` bench holds the response and the loop gains of the eight op-amps, the rows with samples. The cascade's noise, power and IM3 rows run once each and keep short benches of their own. The function rows, the gate levels and the planted faults read the short `tune` and `cascade_tune` benches. The benches ac, im3, noise, stability, power, cascade_ac and cascade_stability are gone, and every make target that ran them runs the tuned benches.

Two changes to the solver go with the merge:
- After the search every deck holds the code, resets and sets `option noopiter`. Wherever XSPICE devices are present ngspice solves the operating point afresh before each AC, noise and tone analysis, and the plain Newton attempt that it makes first failed in every analysis of the runs read at tt, before gmin stepping started from a cleared state. Skipping the attempt halves each solve. The design notes give the runs.
- The cascade's decks search at reltol = 1e-3, the third-order section's at the deck's 1e-4 (design review N6). The tables below give both tolerances' codes and figures for the 33 runs of each configuration. The cascade's power and start-up benches keep 1e-4 too, because their figures come from the search transient itself.

The cost of one corner and sample is the sum of one run of each bench that a row with samples reads there, at tt without mismatch. Both sets ran at once on this machine with nothing else running, as four `signoff sim` commands of two runs at a time, the before set in a work tree at commit 5045bda and the after set at commit 4994876.

| Configuration | Before, commit 5045bda | After, commit 4994876 | After against before |
|---|---|---|---|
| Third-order section, the benches that rows with samples read | tune 46 s, ac 41 s, im3 83 s, noise 39 s, stability 41 s, power 39 s: 289 s | tuned 95 s | 33% |
| Cascade, the benches that rows with samples read | cascade_ac 77 s, cascade_stability 127 s: 204 s | cascade_tuned 74 s | 36% |
| Third-order section, every filter bench | the six above, startup 127 s, startup_latched 76 s: 493 s | tune 47 s, tuned 95 s, startup 113 s, startup_latched 76 s: 331 s | 67% |
| Cascade, every filter bench | the two above, cascade_tune 81 s, cascade_im3 136 s, cascade_noise 93 s, cascade_power 101 s, cascade_startup 202 s, cascade_startup_latched 125 s: 942 s | cascade_tuned 74 s, cascade_tune 56 s, cascade_im3 94 s, cascade_noise 56 s, cascade_power 101 s, cascade_startup 222 s, cascade_startup_latched 130 s: 733 s | 78% |

Each figure is a run's wall time, its log's time less its deck's, from `python3 benches/figures.py cost` on the run folders. The two sets shared the machine's 8 cores, eight runs at a time until the shorter after set ended, so a run took longer than with the machine less loaded (a tuned run took 67 s with five runs at once), and the start-up benches, which did not change, read 127 and 113 s and 202 and 222 s in the two sets, which shows the spread of such a measurement. A row with samples costs 33% of before in the third-order section and 36% in the cascade for each corner and sample, against the 55% aimed for. The start-up benches, which run once at each corner, are the largest part of what is left.

Third-order section, tune bench, 10 seeds at each corner and the three runs without mismatch, at reltol = 1e-4 (decks of commit 36ec23f, but with the plain Newton attempt) and 1e-3 (decks of commit 2f83e92, which skip it as 36ec23f does), `signoff sim signoff/lpf.toml tune --samples 10`, drawn blocks extracted:

| Bench | Run | code, 1e-4 | code, 1e-3 | t_done_ns, 1e-4 | t_done_ns, 1e-3 | fc_error_pct, 1e-4 | fc_error_pct, 1e-3 | stopband_db, 1e-4 | stopband_db, 1e-3 | peaking_db, 1e-4 | peaking_db, 1e-3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tune | tt | 7 | 7 | 2109 | 2109 | 0.1231 | 0.1231 | 28.65 | 28.65 | 0.2321 | 0.2321 |
| tune | tt_sample_1 | 7 | 7 | 2109 | 2109 | 0.03317 | 0.03317 | 28.63 | 28.63 | 0.2213 | 0.2213 |
| tune | tt_sample_2 | 7 | 7 | 2109 | 2109 | 0.02333 | 0.02333 | 28.66 | 28.66 | 0.2337 | 0.2337 |
| tune | tt_sample_3 | 7 | 7 | 2109 | 2109 | 0.1493 | 0.1493 | 28.68 | 28.68 | 0.2345 | 0.2345 |
| tune | tt_sample_4 | 7 | 7 | 2109 | 2109 | 0.04059 | 0.04059 | 28.67 | 28.67 | 0.2337 | 0.2337 |
| tune | tt_sample_5 | 7 | 7 | 2109 | 2109 | 0.08314 | 0.08314 | 28.64 | 28.64 | 0.2338 | 0.2338 |
| tune | tt_sample_6 | 7 | 7 | 2109 | 2109 | 0.1558 | 0.1558 | 28.65 | 28.65 | 0.2407 | 0.2407 |
| tune | tt_sample_7 | 7 | 7 | 2109 | 2109 | 0.08988 | 0.08988 | 28.66 | 28.66 | 0.2378 | 0.2378 |
| tune | tt_sample_8 | 7 | 7 | 2109 | 2109 | 0.01494 | 0.01494 | 28.63 | 28.63 | 0.2331 | 0.2331 |
| tune | tt_sample_9 | 7 | 7 | 2109 | 2109 | 0.03856 | 0.03856 | 28.65 | 28.65 | 0.2387 | 0.2387 |
| tune | tt_sample_10 | 7 | 7 | 2109 | 2109 | 0.05639 | 0.05639 | 28.64 | 28.64 | 0.2347 | 0.2347 |
| tune | slow | 1 | 1 | 2109 | 2109 | 2.117 | 2.117 | 28.31 | 28.31 | 0.4194 | 0.4194 |
| tune | slow_sample_1 | 1 | 1 | 2109 | 2109 | 2.004 | 2.004 | 28.3 | 28.3 | 0.4038 | 0.4038 |
| tune | slow_sample_2 | 1 | 1 | 2109 | 2109 | 2.015 | 2.015 | 28.33 | 28.33 | 0.421 | 0.421 |
| tune | slow_sample_3 | 1 | 1 | 2109 | 2109 | 2.144 | 2.144 | 28.36 | 28.36 | 0.4215 | 0.4215 |
| tune | slow_sample_4 | 1 | 1 | 2109 | 2109 | 2.032 | 2.032 | 28.33 | 28.33 | 0.4214 | 0.4214 |
| tune | slow_sample_5 | 1 | 1 | 2109 | 2109 | 2.094 | 2.094 | 28.3 | 28.3 | 0.4235 | 0.4235 |
| tune | slow_sample_6 | 1 | 1 | 2109 | 2109 | 2.162 | 2.162 | 28.31 | 28.31 | 0.4313 | 0.4313 |
| tune | slow_sample_7 | 1 | 1 | 2109 | 2109 | 2.089 | 2.089 | 28.32 | 28.32 | 0.4285 | 0.4285 |
| tune | slow_sample_8 | 1 | 1 | 2109 | 2109 | 2.01 | 2.01 | 28.3 | 28.3 | 0.4211 | 0.4211 |
| tune | slow_sample_9 | 1 | 1 | 2109 | 2109 | 2.041 | 2.041 | 28.32 | 28.32 | 0.4281 | 0.4281 |
| tune | slow_sample_10 | 1 | 2 | 2109 | 2109 | 2.063 | -2.398 | 28.3 | 28.29 | 0.4238 | 0.3906 |
| tune | fast | 14 | 14 | 2109 | 2109 | 0.8803 | 0.8803 | 28.95 | 28.95 | 0.1257 | 0.1257 |
| tune | fast_sample_1 | 14 | 14 | 2109 | 2109 | 0.7959 | 0.7959 | 28.92 | 28.92 | 0.117 | 0.117 |
| tune | fast_sample_2 | 14 | 15 | 2109 | 2109 | 0.788 | -1.504 | 28.95 | 29.02 | 0.1284 | 0.1479 |
| tune | fast_sample_3 | 14 | 14 | 2109 | 2109 | 0.9002 | 0.9002 | 28.97 | 28.97 | 0.1274 | 0.1274 |
| tune | fast_sample_4 | 14 | 15 | 2109 | 2109 | 0.806 | -1.48 | 28.96 | 29.03 | 0.1276 | 0.148 |
| tune | fast_sample_5 | 15 | 15 | 2109 | 2109 | -1.451 | -1.451 | 29 | 29 | 0.1473 | 0.1473 |
| tune | fast_sample_6 | 15 | 15 | 2109 | 2109 | -1.389 | -1.389 | 29.02 | 29.02 | 0.1532 | 0.1532 |
| tune | fast_sample_7 | 15 | 15 | 2109 | 2109 | -1.447 | -1.447 | 29.02 | 29.02 | 0.1503 | 0.1503 |
| tune | fast_sample_8 | 15 | 15 | 2109 | 2109 | -1.515 | -1.515 | 28.99 | 28.99 | 0.1477 | 0.1477 |
| tune | fast_sample_9 | 15 | 14 | 2109 | 2109 | -1.497 | 0.7933 | 29.01 | 28.95 | 0.1517 | 0.1325 |
| tune | fast_sample_10 | 15 | 15 | 2109 | 2109 | -1.49 | -1.49 | 28.99 | 28.99 | 0.1477 | 0.1477 |

At 1e-3 four codes moved: slow seed 10 and fast seeds 2, 4 and 9 sit at a code boundary. The third-order section therefore searches at 1e-4. In the other 29 runs the code and the done edge stayed, the cutoff moved by at most 1e-7 percentage points, the stopband and peaking not at all, and the replica readings of the tune bench by at most 0.02 fF.

Cascade, cascade_tuned bench, 10 seeds at each corner, at reltol = 1e-4 (decks of commit 36ec23f, but at 1e-4 and with the plain Newton attempt) and 1e-3 (`signoff run signoff/cascade.toml` at commit 2f83e92, whose cascade decks are those of 36ec23f), drawn blocks extracted:

| Bench | Run | code, 1e-4 | code, 1e-3 | t_done_ns, 1e-4 | t_done_ns, 1e-3 | fc_error_pct, 1e-4 | fc_error_pct, 1e-3 | stopband_db, 1e-4 | stopband_db, 1e-3 | pm_deg, 1e-4 | pm_deg, 1e-3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cascade_tuned | tt_sample_1 | 7 | 7 | 2109 | 2109 | -0.8741 | -0.8741 | 77.34 | 77.34 | 59.89 | 59.89 |
| cascade_tuned | tt_sample_2 | 7 | 7 | 2109 | 2109 | -0.9865 | -0.9865 | 77.33 | 77.33 | 59.84 | 59.84 |
| cascade_tuned | tt_sample_3 | 7 | 7 | 2109 | 2109 | -1.028 | -1.028 | 77.27 | 77.27 | 59.95 | 59.95 |
| cascade_tuned | tt_sample_4 | 7 | 7 | 2109 | 2109 | -0.9057 | -0.9057 | 77.23 | 77.23 | 60.11 | 60.11 |
| cascade_tuned | tt_sample_5 | 7 | 7 | 2109 | 2109 | -0.7943 | -0.7943 | 77.21 | 77.21 | 59.87 | 59.87 |
| cascade_tuned | tt_sample_6 | 7 | 7 | 2109 | 2109 | -0.6721 | -0.6721 | 77.21 | 77.21 | 59.76 | 59.76 |
| cascade_tuned | tt_sample_7 | 7 | 7 | 2109 | 2109 | -0.9803 | -0.9803 | 77.27 | 77.27 | 60.11 | 60.11 |
| cascade_tuned | tt_sample_8 | 7 | 7 | 2109 | 2109 | -1.024 | -1.024 | 77.27 | 77.27 | 60.05 | 60.05 |
| cascade_tuned | tt_sample_9 | 7 | 7 | 2109 | 2109 | -0.9311 | -0.9311 | 77.25 | 77.25 | 59.98 | 59.98 |
| cascade_tuned | tt_sample_10 | 7 | 7 | 2109 | 2109 | -0.8797 | -0.8797 | 77.22 | 77.22 | 59.72 | 59.72 |
| cascade_tuned | slow_sample_1 | 1 | 1 | 2109 | 2109 | 3.989 | 3.989 | 76.57 | 76.57 | 62.3 | 62.3 |
| cascade_tuned | slow_sample_2 | 1 | 1 | 2109 | 2109 | 3.933 | 3.933 | 76.58 | 76.58 | 62.23 | 62.23 |
| cascade_tuned | slow_sample_3 | 1 | 1 | 2109 | 2109 | 3.865 | 3.865 | 76.53 | 76.53 | 62.31 | 62.31 |
| cascade_tuned | slow_sample_4 | 1 | 1 | 2109 | 2109 | 3.992 | 3.992 | 76.49 | 76.49 | 62.5 | 62.5 |
| cascade_tuned | slow_sample_5 | 1 | 1 | 2109 | 2109 | 4.121 | 4.121 | 76.43 | 76.43 | 62.33 | 62.33 |
| cascade_tuned | slow_sample_6 | 1 | 1 | 2109 | 2109 | 4.284 | 4.284 | 76.44 | 76.44 | 62.26 | 62.26 |
| cascade_tuned | slow_sample_7 | 1 | 1 | 2109 | 2109 | 3.97 | 3.97 | 76.5 | 76.5 | 62.53 | 62.53 |
| cascade_tuned | slow_sample_8 | 1 | 1 | 2109 | 2109 | 3.894 | 3.894 | 76.51 | 76.51 | 62.47 | 62.47 |
| cascade_tuned | slow_sample_9 | 1 | 1 | 2109 | 2109 | 3.983 | 3.983 | 76.48 | 76.48 | 62.4 | 62.4 |
| cascade_tuned | slow_sample_10 | 1 | 1 | 2109 | 2109 | 4.083 | 4.083 | 76.47 | 76.47 | 62.15 | 62.15 |
| cascade_tuned | fast_sample_1 | 14 | 14 | 2109 | 2109 | -2.029 | -2.029 | 78.06 | 78.06 | 57.81 | 57.81 |
| cascade_tuned | fast_sample_2 | 15 | 15 | 2109 | 2109 | -4.179 | -4.179 | 78.05 | 78.05 | 57.55 | 57.55 |
| cascade_tuned | fast_sample_3 | 14 | 14 | 2109 | 2109 | -2.197 | -2.197 | 77.99 | 77.99 | 57.89 | 57.89 |
| cascade_tuned | fast_sample_4 | 14 | 14 | 2109 | 2109 | -2.059 | -2.059 | 77.96 | 77.96 | 58.01 | 58.01 |
| cascade_tuned | fast_sample_5 | 15 | 15 | 2109 | 2109 | -4.03 | -4.03 | 77.96 | 77.96 | 57.53 | 57.53 |
| cascade_tuned | fast_sample_6 | 14 | 14 | 2109 | 2109 | -1.861 | -1.861 | 77.94 | 77.94 | 57.61 | 57.61 |
| cascade_tuned | fast_sample_7 | 14 | 14 | 2109 | 2109 | -2.165 | -2.165 | 78.01 | 78.01 | 58 | 58 |
| cascade_tuned | fast_sample_8 | 14 | 14 | 2109 | 2109 | -2.169 | -2.169 | 78 | 78 | 57.93 | 57.93 |
| cascade_tuned | fast_sample_9 | 15 | 15 | 2109 | 2109 | -4.128 | -4.128 | 77.99 | 77.99 | 57.62 | 57.62 |
| cascade_tuned | fast_sample_10 | 14 | 14 | 2109 | 2109 | -2.063 | -2.063 | 77.95 | 77.95 | 57.61 | 57.61 |

The cascade_tune bench without mismatch, from the same runs:

| Bench | Run | code, 1e-4 | code, 1e-3 | t_done_ns, 1e-4 | t_done_ns, 1e-3 | fc_error_pct, 1e-4 | fc_error_pct, 1e-3 | stopband_db, 1e-4 | stopband_db, 1e-3 | peaking_db, 1e-4 | peaking_db, 1e-3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cascade_tune | tt | 7 | 7 | 2109 | 2109 | -0.8538 | -0.8538 | 77.26 | 77.26 | 0.04166 | 0.04166 |
| cascade_tune | slow | 1 | 1 | 2109 | 2109 | 4.07 | 4.07 | 76.49 | 76.49 | 0.4516 | 0.4516 |
| cascade_tune | fast | 14 | 14 | 2109 | 2109 | -2.025 | -2.025 | 77.99 | 77.99 | 0 | 0 |

Every code and every figure of the cascade's 33 runs stayed to the six digits that the benches print. The peaking, common-mode margin and gain margin of cascade_tuned, left out above, are the same in every run. The nominal cascade_im3 runs read -81.7893, -76.2382 and -70.2474 dBc at tt, slow and fast at 1e-4, and the same at 1e-3 but -76.2381 dBc at slow, and cascade_noise reads 55.7142 nV/rtHz at tt at both. done rose on the same clock edge in every run of both configurations, and the time of its crossing, interpolated between time points, moved by at most 0.47 ns.

Every row's worst figure before the change (the clean-clone run at commit 98edf35, as the README printed it) and after (the clean-clone run at commit d3515b6), with the same seeds and every drawn block extracted:

| Configuration | Row | Worst before, 98edf35 | Worst after, d3515b6 |
|---|---|---|---|
| cascade | cascade_cutoff | +4.28%, slow, seed 6 | 4.284%, slow, seed 6 |
| cascade | cascade_stopband | 76.43 dB, slow | 76.43 dB, slow, seed 5 |
| cascade | cascade_peaking | 0.475 dB, slow | 0.4753 dB, slow, seed 6 |
| cascade | cascade_im3 | -70.2 dBc, fast | -70.25 dBc, fast |
| cascade | cascade_noise | 55.7 nV/rtHz | 55.71 nV/rtHz, tt |
| cascade | cascade_phase_margin | 57.5 deg, fast | 57.52 deg, fast, seed 5 |
| cascade | cascade_cm_phase_margin | 54.1 deg, fast | 54.14 deg, fast, seed 3 |
| cascade | cascade_gain_margin | 12.75 dB, fast | 12.75 dB, fast, seed 1 |
| cascade | cascade_power | 7.60 mW | 7.599 mW, tt |
| cascade | cascade_startup | 7.3 mV, slow | 7.271 mV, slow |
| cascade | gate_levels | 0 at every corner | 0, tt |
| cascade | startup_latched | 7.3 mV, slow | 7.274 mV, slow |
| cascade | cascade_function | 76.49 dB, slow | 76.49 dB, slow |
| cascade | cascade_cutoff_stretch | +4.28%, slow; -4.18%, fast | 4.284%, slow, seed 6 |
| cascade | cascade_im3_stretch | -81.8 dBc | -81.79 dBc, tt |
| lpf | function_typical | +0.12% (code 7) | 0.1231%, tt |
| lpf | function | +2.12%, slow (code 1) | 2.117%, slow |
| lpf | cutoff | +2.16%, slow | 2.162%, slow, seed 6 |
| lpf | stopband | 28.30 dB, slow | 28.3 dB, slow, seed 5 |
| lpf | peaking | 0.43 dB, slow | 0.4313 dB, slow, seed 6 |
| lpf | im3 | -82.5 dBc, fast | -82.45 dBc, fast, seed 4 |
| lpf | noise | 34.7 to 34.8 nV/rtHz | 34.78 nV/rtHz, tt, seed 10 |
| lpf | phase_margin | 56.4 deg, fast | 56.38 deg, fast, seed 6 |
| lpf | power | 3.30 to 3.46 mW | 3.458 mW, tt, seed 1 |
| lpf | cm_phase_margin | 52.9 deg, fast | 52.87 deg, fast, seed 8 |
| lpf | startup | 7.3 mV, slow | 7.275 mV, slow |
| lpf | model_agreement | 0.79%, slow | 0.7875%, slow |
| lpf | logic_bench | 0 of 102 cases | 0, tt |
| lpf | logic_reset | 0 of 1968 checks | 0, tt |
| lpf | route_violations | 0 | 0, tt |
| lpf | setup_slack | 3.03 ns | 3.028 ns, tt |
| lpf | hold_slack | 0.19 ns | 0.1924 ns, tt |
| lpf | cutoff_stretch | +2.16%, slow | 2.162%, slow, seed 6 |
| lpf | im3_stretch | -91.3 dBc | -91.35 dBc, tt |
| lpf | gate_levels | 0 at every corner | 0, tt |
| lpf | gain_margin | 12.79 dB, fast | 12.79 dB, fast, seed 1 |
| lpf | startup_latched | 7.3 mV, slow | 7.279 mV, slow |
| lpf | opamp_headroom | 66.7 mV, slow | 66.68 mV, slow |
| lpf | model_cutoff | +1.40%, slow | 1.397%, slow |

No figure moved beyond the digit printed before. The cascade's cutoff row also reads -4.18% at fast, seed 2, after, where the README gave -4.18% at fast before. The im3_stretch figure at tt moved in its sixth digit, from -91.3476 dBc (`signoff sim` of the im3 bench at commit 5045bda, whose circuits are those of 98edf35) to -91.3475 dBc. The tuned bench holds the tones at 0 V through the search and sets their level by an alter afterwards, from one more source in the netlist, where the im3 bench ran its search with the tones on.

### Sign-off time in CI

`signoff run` uses every core it may run on, and one ngspice run takes one core, so CI runs 8 at once. The third-order section's configuration makes 40 filter runs (tuned 31, tune 3, startup 3, startup_latched 3), three runs each of the model and headroom benches, the logic benches and the flow, and its planted faults rerun their rows. The cascade's configuration makes 44 cascade runs (cascade_tuned 30, cascade_tune 3, cascade_im3 3, cascade_startup 3, cascade_startup_latched 3, cascade_noise 1, cascade_power 1), and its planted fault reruns cascade_tune at three corners. Up to commit 5045bda the third-order section made 150 filter runs and the cascade 74, each with a search of its own.

| Clean-clone run of `.ci/run` | Commit | Rows of lpf | Faults of lpf | Rows of cascade | Fault of cascade | Whole run |
|---|---|---|---|---|---|---|
| Before the transients were sized, drawn op-amp | landing of the previous revision | | | | | 4000 s |
| KLU, stop after done, xtrtol, second IM3 transient at 1 ns | 678eb9c | 1642 s | 191 s | | | 1896 s |
| Tones at 2 ns with the idle clock held | 446b8ee | 1328 s | 169 s | | | 1555 s (25.9 min) |
| 9.6 kohm unit resistor, 9,007 um2 op-amp, dis parked high after the search | 8f9c873 | 593 s | 79 s | | | 707 s (11.8 min) |
| The search plot's reading and documents | c46bce5 | 525 s | 79 s | | | 636 s (10.6 min) |
| Reworked op-amp, gain_margin row, eighth-order cascade | e13202f | 542 s | 71 s | 577 s | 50 s | 1288 s (21.5 min) |
| The sizing's cascade figures read by the benches' measurements, and documents | f05d608 | 644 s | 84 s | 642 s | 57 s | 1477 s (24.6 min) |
| Banks, replica and comparator drawn and extracted in every filter bench, Sparse, five more configurations; the model bench failed at once | 6402d96 | 656 s | 89 s | 816 s | 60 s | 1874 s (31.2 min) |
| The same, every configuration at once | 327b4f7 | | | | | 2077 s (34.6 min) |
| One configuration after another again, the comparator's ramp in 4 us | 98edf35 | 611 s | 82 s | 765 s | 61 s | 1682 s (28.0 min) |
| Documents and the shared stub drawing, the same circuits and layouts | 1031031 | 714 s | 88 s | 800 s | 68 s | 1842 s (30.7 min) |
| The op-amp's fault rebuilds its GDS alone | e2c4765 | | | | 74 s | 1985 s (33.1 min) |
| Documents and the pending list, the same circuits | 5045bda | 1053 s | | 1019 s | | 2536 s (42.3 min) |
| One search a sample, the cascade's searches at reltol = 1e-3, no plain Newton attempt after the search | d3515b6 | 437 s | 140 s | 656 s | 65 s | 1549 s (25.8 min) |
| The drawn blocks beside the filter configurations, the cascade's start-up runs first | f4682e5 | 361 s | 117 s | 750 s | 50 s | 1342 s (22.4 min) |

The clean-clone runs were on this machine with nothing else running, HOME empty, and ended in SIGNOFF PASS for every configuration (from 6402d96 on, SIGNOFF OPEN for the replica's configuration on its listed row). At d3515b6 the rows of both filter configurations took 8,073 core-seconds against 15,860 at 5045bda, and the whole run 25.8 minutes against 42.3. At f4682e5 the drawn blocks' configurations ran beside the filter configurations and the whole run took 22.4 minutes with the same figures, still over the plan's 20 minutes (the README's section Run time gives each bench). The run at 8f9c873 took less than half the time of 446b8ee's, and most of that gain lies in the machine, not in the design: run alone the same day, the im3 bench at tt took 33 s of wall time at commit 6c4c042 and 35 s at 360b9b9, against 89 s recorded earlier for 446b8ee's deck with two runs at once. The 4000 s is the time that CI reported for the landing before these changes. The im3 runs took 44% of the CPU time at 678eb9c. At e13202f the cascade's configuration took 10 min 27 s of the whole run, within the plan's 12 minutes, and the whole run 21.5 minutes, within 30. The run at f05d608, with the same circuits and the same figures, took 11 min 39 s for the cascade and 24.6 minutes in all, so the same work varies by about 15% from run to run on this machine, and the cascade's configuration has little room left under 12 minutes. With the drawn banks, replica and comparator extracted, the cascade's configuration takes 13 min 46 s (98edf35), over the plan's 12 minutes, and the whole run 28.0 minutes, within 30, but 30.7 minutes at 1031031 with the same work, so the whole run sits at the limit. The five configurations of the drawn blocks take about 2 minutes together, the comparator's 55 s of it. Run all at once, the configurations oversubscribed the cores, and each filter run took about a quarter longer than one after another. The filter decks use Sparse since the replica and comparator are extracted, because KLU stopped their search; a cascade_stability run at tt took 84 s with KLU and 88 s with Sparse (two runs at once, commit 327b4f7's files), so the solver costs little. The drawn blocks' netlists cost about 12% of that run: 74 s with none of them extracted.

## Op-amp layout

The op-amp is drawn by `layout/opamp.py`, which reads every device size from `cells/opamp.spice` and `cells/unit_res.spice`, draws each device with the kit's PCells, and places and wires them from those sizes. You rebuild it with `make layout`, which writes `build/gds/opamp.gds` and the picture below. After a resize in the schematic, rerun `make layout` and `signoff run signoff/opamp.toml`.

The transistors stand in one column at the top left, 61.6 um wide and 65.7 um tall, from the bottom up:

| Rows | Well and ring | Arrangement |
|---|---|---|
| Bias mirror, main and CMFB tails, output current sources | NWell on vdd, ntap ring | three rows of 3 um fingers on one gate line, outp and outn sources alternating |
| Input pair and start-up clamp, with the CMFB error pair beside them | NWell on tail and on ctail, ntap rings one well spacing apart | two rows in common centroid (ABBAAB over BAABBA), the clamp pair beside; the CMFB pair mirrored side by side |
| First-stage loads with the CMFB diodes, output drivers with the cross-coupled pair | substrate, ptap ring on vss | loads interdigitated with the diodes at the ends, drivers in ABBA order with the cross-coupled pair side by side in the middle |

Every row ends in two dummy fingers on its source net, and its Metal3 rails run over its own diffusion. The resistors lie along x in bands below the transistors, inside a ptap ring. Each band holds one unit resistor and at most Rz on its right. R2 and each R1 have bands of their own, each R1's between the two bands of the sensing node cms, where no joined unit-resistor heads pass, and the p side's bands sit low and the n side's high. The Miller and sensing capacitors lie over the transistors and the resistors, the p side on the left and the n side on the right: CC11 and CC12 at the top, CC21 and CC22 below, the two sensing capacitors at the bottom. A channel of Metal4 spines, one for each net, joins the Metal3 rails of the transistors and resistors and the Metal5 rails of the capacitors. The two sides' nets sit at the two ends of the channel and of each row's rails, which kept the extracted coupling between x1 and x2 at 4.7 fF (opamp bench netlist, fast, commit 1110b5b) against 54.7 fF with the rails in name order (commit bec5711). Every port is labelled on its spine in the top cell, and the substrate has one ground, vss.

| Port | Label |
|---|---|
| inp, inn, outp, outn, vcm, cms, cmg, ib, vdd, vss | Metal4 (50/25), at the top of the net's spine |

The compensation was reworked for gain margin (design review G1). Rz went from 1.25 kohm to 470 ohm, so that its zero lies above the second pole and the loop gain above it sits near -11 dB, and CC1 and CC2 of 1.79 pF (34.5 um) and R1 of 1.88 kohm bought the phase margin back. The design notes keep the attempts.

The layout results below come from `signoff run signoff/opamp.toml` at commit e13202f, inside the clean-clone run of `.ci/run`. The bench results come from commit 562638c, whose op-amp is the same. The extracted columns are `signoff sim signoff/opamp.toml opamp --corner tt,slow,fast`, on the netlist that Magic extracted (capacitance only), and the schematic columns the same bench with `--schematic`.

| Item | Result |
|---|---|
| Drawn area | 93.9 by 104.2 um, 9,788 um2 |
| DRC, the kit's KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match, 38 devices and 10 ports |
| Extracted wiring capacitance, as sign-off sums it | 1,037 fF |
| Planted fault, CC11 with its plates reversed | caught by LVS |

| Corner | Phase margin, extracted | Phase margin, schematic | Gain margin, extracted | Gain margin, schematic | Loaded GBW, extracted | Loaded GBW, schematic |
|---|---|---|---|---|---|---|
| tt | 56.3 deg | 57.9 deg | 12.8 dB | 12.8 dB | 181 MHz | 198 MHz |
| slow | 59.1 deg | 60.7 deg | 14.5 dB | 14.7 dB | 125 MHz | 135 MHz |
| fast | 52.5 deg | 54.0 deg | 11.3 dB | 11.2 dB | 242 MHz | 270 MHz |

The limit is 50 degrees at every corner (opamp bench, op-amp alone in the heaviest lossy integrator with its next stage as load). The wiring takes about a tenth of the loaded GBW. The rework traded GBW for gain margin: before it the extracted op-amp had 321, 212 and 417 MHz and 57.9, 62.7 and 51.7 deg at tt, slow and fast (commit 28cb0ca). The plan's 300 MHz is not met at any corner (see the pending list). At 7.5 and 8.9 uA, either side of the fifth-order section's 8 uA, the op-amp alone keeps at least 51.8 deg and 11.7 dB at fast (opamp bench on Magic's netlist, commit b6396f9). The design notes hold the table at each bias.

![Op-amp layout](plots/opamp_layout.png)

The picture is drawn from the GDS by KLayout and written by `make layout`.

### Earlier floorplans

The first floorplan, with the rails in channels above each row and the resistors in one row beside the channel, took 127.6 by 108.2 um, 13,804 um2 (commit aadea8c). Three attempts at the plan's 0.01 mm2 followed, each at DRC 0, LVS match and SIGNOFF PASS of the op-amp's configuration.

| Attempt | Commit | Outline | Margin alone at tt, slow, fast | Filter at fast, pm and cm_pm | Filter at slow_fast_passives, cm_pm |
|---|---|---|---|---|---|
| Rails over each row's diffusion, CMFB pair beside the input pair | fa8522e | 13,804 um2, the capacitors and the resistor row still set the outline | 58.5, 63.3, 52.3 deg | 59.9, 55.5 deg | not run |
| Resistors in bands below the transistors, under the capacitors (in use) | d83d6c4 | 8,588 um2 with 8 kohm units | 58.6, 63.4, 52.4 deg | 60.0, 56.2 deg | 50.3 deg |
| Rail, spine and capacitor pitches and gaps down to the kit's rules | e1fedc2 | 7,916 um2 | 58.3, 63.1, 52.2 deg | 59.7, 55.6 deg | 49.7 deg |

The last attempt left the filter's common-mode margin at the slow_fast_passives crossing under the 50 deg row (stability bench, `benches/crossing.toml`), so the layout in use is the second, which took 9,007 um2 once the unit resistor became 9.6 kohm (the resistor bands grow with it), and 9,788 um2 once the compensation was reworked, with the larger CC1 and CC2 and a band for each R1. The x1 to outp coupling rose from 29.2 to 36.8 fF from the first floorplan to the third.

## Drawn banks, replica and comparator

Beside the op-amp, the three banks of the third-order section, the tuning replica and the comparator are drawn. Each has a short script in `layout/` that reads every size and net from its cell and holds only its floorplan: `layout/bank.py` for the three banks, `layout/replica.py` and `layout/comparator.py`. The kit's rules, the schematic reader, PCell generation and the drawing helpers sit in `layout/drawing.py`, and the MIM unit-cell array that the banks and the replica share sits in `layout/capacitor_array.py`. You rebuild every drawn block and its picture with `make layout`. The fifth-order section's banks, the bias, the vcm divider and the threshold divider are not drawn.

Each drawn block has a configuration of kind analog with one row of the project's own, judged on Magic's extracted netlist (capacitance only) at tt, slow and fast. The results below come from `signoff run` of each configuration inside the clean-clone run of `.ci/run` at commit 98edf35.

| Block | Outline | Area | DRC | LVS | Wiring | Row | Worst | Status |
|---|---|---|---|---|---|---|---|---|
| bank_c13 | 150.4 by 137.9 um | 20,737 um2 | 0 errors | match | 557 fF | R_on C of bit 3 at most 0.2 ns | 0.154 ns at slow | met |
| bank_l2 | 147.6 by 135.4 um | 19,986 um2 | 0 errors | match | 514 fF | R_on C of bit 3 at most 0.2 ns | 0.146 ns at slow | met |
| bank_c2 | 91.3 by 73.1 um | 6,672 um2 | 0 errors | match | 290 fF | R_on C of bit 3 at most 0.2 ns | 0.190 ns at slow | met |
| replica | 163.7 by 143.4 um | 23,477 um2 | 0 errors | match | 593 fF | integrating capacitance within 0.5% of (K + n) units at codes 0, 7 and 15 | +0.93% at fast, code 0 | missed, pending |
| comparator | 40.6 by 115.8 um | 4,697 um2 | 0 errors | match | 373 fF | offset within 3 mV, 10 seeds | -2.22 mV at fast | met |
| opamp | 93.9 by 104.2 um | 9,788 um2 | 0 errors | match | 1,037 fF | phase margin at least 50 deg | 52.5 deg at fast | met |

DRC is the kit's KLayout deck on one thread, without density and antenna rules. The wiring is the extracted capacitance that sign-off sums. The planted fault bank_unit_off_plate_line, one unit of bank_c13's top bit left off its plate line, is caught by LVS in the bank's configuration.

### Banks

Each bank is an array of one cmim unit cell. Every bit's units sit in pairs of slots mirrored about the array's centre, the trim and bit 0 share the centre pair, and a ring of dummy units surrounds the array, with spare slots at the corners. bank_c13 and bank_l2 take 8 by 9 slots with 33 dummies, bank_c2 7 by 10 slots with 31 dummies. Both plates of every dummy lie on vss, so LVS drops them.

The kit's cmim has its bottom plate on Metal5 and its top plate on TopMetal1 through TopVia1. Every bottom plate faces the bank's top port, the op-amp output, and every top plate the virtual-ground side: the fixed units and the trim straight to the bottom port, each bit's units to its switch node. The bottom plate's capacitance to substrate then loads the op-amp output, which the op-amp drives, and not the virtual ground, where it would add to the integrating node and move the cutoff. Each unit's top plate reaches its bit's TopMetal1 bus through a tab, and a vss shield line runs between two buses, which took the coupling between node2 and node3 of bank_c13 from 46 to 12 fF. The switches, their keepers in an NWell tied to the bottom port, and the gate resistors stand at the array's left, its virtual-ground end.

The drawn banks' own plate lines and node buses lowered the tuned cutoff by 1.46% at tt, against the estimated wire loads they replace. Their pre-distortion against the replica is therefore 1.0043 in place of 1.019, with units of 11.295, 10.985 and 3.835 um (`sizing/ladder_banks.py`).

| Bank, bit | tt | slow | fast |
|---|---|---|---|
| bank_c13, bits 0 to 3 | 0.080, 0.079, 0.077, 0.075 ns | 0.170, 0.166, 0.159, 0.154 ns | 0.041, 0.043, 0.043, 0.042 ns |
| bank_l2, bits 0 to 3 | 0.076, 0.076, 0.073, 0.071 ns | 0.162, 0.157, 0.151, 0.146 ns | 0.039, 0.041, 0.041, 0.040 ns |
| bank_c2, bits 0 to 3 | 0.130, 0.113, 0.097, 0.092 ns | 0.277, 0.238, 0.202, 0.190 ns | 0.058, 0.054, 0.049, 0.049 ns |

The table gives R_on C of each bit, from the admittance into the virtual-ground port at 100 MHz with the output at 0.3 vdd and the virtual ground 25 mV above it (bank_switch bench, extracted). The row holds bit 3. bank_c2's smaller bits lie above 0.2 ns at slow, because their switch nodes' wiring is as large as a 23 fF unit; they carry 1 to 4 units of 23 fF, and at 4 MHz each adds at most 0.007 rad of phase to its own branch.

### Replica

The replica's integrating bank uses bank_c13's slots and the same array, with the replica's own unit of 11.27 um, since the filter banks stay 0.43% larger than the replica's copy. Here the common Metal5 plate is the integrating node vc, and the top plates go to vss for the fixed part and to the bits' switches at the ground end. The array has no shield lines, and its dummy buses stand 2 um from the vc strips, since in the replica an off bit leaves its bus's capacitance to vss on vc. The resistor string, the integrate switch with its inverter, the discharge switch and the bit switches stand at the array's left.

The replica holds the comparator's input at vth through discharge and integration and joins it to vc only when both have ended, through a transmission gate that a NOR of integrate and dis closes (ports sense and vth). Sharing charge between vc and an input at exactly vth keeps the sign of vc - vth, so the decision stands, while the comparator's 280 fF, which does not follow cap_cmim's corners, leaves the integrating capacitance. The NOR's PMOS pair is 1 um long, so the race of dis and integrate at the window's start cannot pulse the switch closed.

The designed capacitance is (K + n) unit cells with K = 23.57, the charge reading of the replica before it was drawn, with which the search returns code 7 at tt. The replica_capacitance bench charges the node from 0 V with an ideal current, with integrate held and the comparator on sense, and reads the charge where vc meets the threshold, against one unit cell charged the same way at the same corner.

| Corner | Code 0 | Code 7 | Code 15 |
|---|---|---|---|
| tt | -0.04% | +0.00% | +0.02% |
| slow | -0.89% | -0.68% | -0.46% |
| fast | +0.93% | +0.76% | +0.53% |

The row's limit is 0.5%, so it is missed at slow and fast and stands in `signoff/pending`. About 2 units on vc do not follow cap_cmim's ±10%: the resistor string's 103 fF, which an ideal current counts in full, 150 fF from vc to vss, and 30 fF of couplings and junctions. The design notes keep eight attempts, which took the worst from +2.65% to +0.93%. The tuned cutoff, which is what the replica is for, holds within the specification at every corner and crossing (sections Performance and Crossings).

### Comparator

The comparator's input pair is a cross-quad in two rows with dummies. Each 290 um preamplifier load is eight rppd bars of 36.25 um in series, and the two loads are interleaved ABBA. The regenerative pair, both cross-coupled pairs and every reset are mirrored about the comparator's axis, and so are the spines and rails of each pair, each on its own side. That symmetry took the offset without mismatch from -2.9 to -0.08 mV at tt.

| Corner | Least | Most | Mean | Sigma |
|---|---|---|---|---|
| tt | -1.87 mV | +1.24 mV | -0.10 mV | 0.95 mV |
| slow | -1.86 mV | +1.42 mV | -0.02 mV | 1.03 mV |
| fast | -2.22 mV | +1.23 mV | -0.34 mV | 1.03 mV |

Each line is 10 seeds of the comparator_offset bench, which ramps the non-inverting input past the threshold divider's output at 0.167 mV a decision and takes the offset in the middle of the band where the decision settles. With the earlier ramp of 0.083 mV a decision the same seeds read -2.13 mV at worst, and 30 seeds at tt gave a sigma of 0.75 mV, within the plan's 1.0 mV (`signoff sim signoff/comparator.toml comparator_offset --corner tt --samples 30`, before commit 6402d96, extracted). The decision takes 2.2 to 2.6 ns at tt and 3.8 to 4.3 ns at slow, against the 41.5 ns latch phase.

### Extracted blocks in the filter benches

Every filter bench of both configurations simulates the drawn blocks from netlists that `make` writes from Magic's: `layout/merge_fingers.py` merges the parallel fingers, and drops the floating net on which Magic leaves each rppd body, a second copy of the capacitance that the kit's rppd model already puts at both ends of the resistor. That takes 187, 115 and 100 fF of such floating capacitance from the op-amp, the replica and the comparator, and 3 fF from each bank. With the replica and the comparator extracted, the KLU solver stopped the search where the replica's switches change, so the filter decks use Sparse (`benches/include/solver.inc`).

![bank_c13 layout](plots/bank_c13_layout.png)

![bank_l2 layout](plots/bank_l2_layout.png)

![bank_c2 layout](plots/bank_c2_layout.png)

![Replica layout](plots/replica_layout.png)

![Comparator layout](plots/comparator_layout.png)

The pictures are drawn from the GDS by KLayout and written by `make layout`.

## Behavioural model

`model/lpf3.va` is a Verilog-A model of the third-order section for fast system runs. The fifth-order section has no model yet, so system runs of the eighth-order filter need its transistors. It writes the leapfrog section's three state equations with ddt(), in differential quantities, and reads the held code from four inputs through a smooth step around vdd/2. Each op-amp is its fitted DC gain and two poles. The model lumps its distortion into two blocks: each op-amp's error voltage, which grows with the cube of its output, and the banks' off bits, whose keeper PMOS sees the whole output swing through the bits' capacitors and bends with it. Each side of each bank has one off-bit node, tied to its op-amp output by the off bits' capacitance and to the virtual ground by their keepers in the EKV form. The common mode is ideal, and the capacitance of wires, junctions and op-amp inputs at the virtual grounds is left out. You compile it with `make model`, which writes `build/model/lpf3.osdi`, and every run of `signoff/lpf.toml` loads it through `[spice] osdi`.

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
| error_cubic | op-amp's error voltage for each cubic volt of output | the transistor filter at tt with two 100 mV tones at the model's code nearest 4 MHz, each op-amp's error voltage less what its gain explains (records only; the default is that fit) |
| keeper_current, keeper_pinch, keeper_slope | the off-bit keeper's EKV law | a DC sweep of the banks' own keeper line at each corner |
| v_smooth | width of the code inputs' step | fixed at 20 mV |

An instance is a line such as `nfilter inp inn outp outn vcm code0 code1 code2 code3 vdd 0 fitted`, with `.model fitted lpf3_model` and the parameters. The model bench writes one at each corner in its run folder (`parameters.txt`).

### Model bench

The model bench (`benches/model.sh`, run by `signoff sim signoff/lpf.toml model`) simulates the blocks at the corner through the configured netlist, with the op-amp extracted, fits the parameters, and runs the model and the transistor filter at every code with the same port load. It prints fc_error_pct, the largest cutoff difference over the 16 codes, so that the code which the loop chooses is among them without a tuning search. It also prints the model's own cutoff, peaking and stopband at its code nearest 4 MHz, which the row model_cutoff of the project's own holds within the specification's ±5%. One corner takes about 16 s of CPU time on this machine.

The runs below are `make model-records` (the corners part, `--out build/model-records/corners`) at commit 36ec23f, with every drawn block extracted (the op-amps and the banks). The model column comes from the model fitted at that corner, and the transistor column from the same bench's filter deck, with the extracted op-amp and the banks, resistors and bias from the schematic, at the same code. The transistors' peaking and stopband come from the tune bench of `make plots` at the same commit (no mismatch), which chose the same codes.

| Corner | fc_error_pct, worst code | Model's code nearest 4 MHz | Model cutoff | Transistor cutoff, same code | Model peaking, transistors | Model stopband, transistors |
|---|---|---|---|---|---|---|
| tt | 0.63% (code 0) | 7 | 3.992 MHz | 4.004 MHz | 0.26, 0.23 dB | 28.4, 28.7 dB |
| slow | 0.79% (code 0) | 1 | 4.056 MHz | 4.084 MHz | 0.47, 0.42 dB | 26.8, 28.3 dB |
| fast | 0.72% (code 0) | 14 | 4.016 MHz | 4.035 MHz | 0.13, 0.13 dB | 28.9, 28.9 dB |

The limit of model_agreement is 3%. The model's code nearest 4 MHz is the code that the loop chose in the tune bench at each of the three corners (7, 1 and 14).

| Fitted parameter | tt | slow | fast |
|---|---|---|---|
| r_unit | 9.599 kohm | 10.771 kohm | 8.565 kohm |
| c13_fixed, c13_unit | 4.661 pF, 193.0 fF | 5.118 pF, 212.1 fF | 4.204 pF, 173.9 fF |
| l2_fixed, l2_unit | 4.397 pF, 182.4 fF | 4.830 pF, 200.6 fF | 3.965 pF, 164.4 fF |
| c2_fixed, c2_unit | 575.5 fF, 22.53 fF | 629.5 fF, 24.67 fF | 522.6 fF, 20.33 fF |
| c_cross2 | 1.671 pF | 1.838 pF | 1.504 pF |
| gain_dc | 695 | 411 | 917 |
| pole1_hz, pole2_hz | 0.564, 7.75 MHz | 0.597, 7.38 MHz | 0.624, 8.54 MHz |
| op-amp fit, worst magnitude error from 2 to 8 MHz | 7.3% | 7.6% | 6.4% |

The drawn banks stray up to 15.3 fF (bank_c13), 14.2 fF (bank_l2) and 6.7 fF (bank_c2) from their straight lines, where the schematic banks strayed at most 1.6 fF (commit 562638c), and the model's bank is the straight line. The model's worst cutoff disagreement sits at code 0 at every corner, 0.63, 0.79 and 0.72%, where it was 0.29 to 0.40% at code 12 with the schematic banks. The reworked op-amp's second pole lies lower than the first op-amp's (10.5 MHz at tt, commit 64cad5d), and its two-pole fit is a little worse.

### Response at every code

Cutoff of the model and of the transistors at each code, from the same run (commit 36ec23f).

| Code | tt model | tt transistors | slow model | slow transistors | fast model | fast transistors |
|---|---|---|---|---|---|---|
| 0 | 5.211 MHz | 5.244 MHz | 4.235 MHz | 4.269 MHz | 6.432 MHz | 6.479 MHz |
| 1 | 4.992 MHz | 5.018 MHz | 4.056 MHz | 4.084 MHz | 6.174 MHz | 6.208 MHz |
| 2 | 4.790 MHz | 4.799 MHz | 3.891 MHz | 3.905 MHz | 5.924 MHz | 5.937 MHz |
| 3 | 4.606 MHz | 4.624 MHz | 3.741 MHz | 3.761 MHz | 5.707 MHz | 5.727 MHz |
| 4 | 4.433 MHz | 4.438 MHz | 3.600 MHz | 3.610 MHz | 5.481 MHz | 5.488 MHz |
| 5 | 4.275 MHz | 4.280 MHz | 3.471 MHz | 3.480 MHz | 5.298 MHz | 5.302 MHz |
| 6 | 4.128 MHz | 4.132 MHz | 3.351 MHz | 3.359 MHz | 5.114 MHz | 5.117 MHz |
| 7 | 3.992 MHz | 4.004 MHz | 3.239 MHz | 3.254 MHz | 4.954 MHz | 4.967 MHz |
| 8 | 3.860 MHz | 3.874 MHz | 3.133 MHz | 3.148 MHz | 4.769 MHz | 4.793 MHz |
| 9 | 3.742 MHz | 3.753 MHz | 3.035 MHz | 3.049 MHz | 4.633 MHz | 4.649 MHz |
| 10 | 3.628 MHz | 3.633 MHz | 2.943 MHz | 2.951 MHz | 4.492 MHz | 4.501 MHz |
| 11 | 3.523 MHz | 3.533 MHz | 2.858 MHz | 2.869 MHz | 4.372 MHz | 4.383 MHz |
| 12 | 3.423 MHz | 3.434 MHz | 2.776 MHz | 2.788 MHz | 4.233 MHz | 4.254 MHz |
| 13 | 3.329 MHz | 3.341 MHz | 2.699 MHz | 2.712 MHz | 4.129 MHz | 4.144 MHz |
| 14 | 3.239 MHz | 3.252 MHz | 2.626 MHz | 2.639 MHz | 4.016 MHz | 4.035 MHz |
| 15 | 3.156 MHz | 3.174 MHz | 2.558 MHz | 2.575 MHz | 3.923 MHz | 3.943 MHz |

### Cutoff drift after a tune at 25 C

The search runs once, and rppd moves with temperature while cap_cmim does not (design review F10). The runs below hold code 7, the code nearest 4 MHz at 25 C, from -40 to 125 C at tt and 1.2 V: `make model-records` (the drift part, `--at temp=...`, `--out build/model-records/drift`) at commit 36ec23f, with every drawn block extracted. Both columns of drift come from the same bench, the model refitted to its blocks at each temperature and the transistor filter at code 7.

| Temperature | Model cutoff | Error from 4 MHz | Drift from 25 C, model | Drift from 25 C, transistors | Model code nearest 4 MHz there |
|---|---|---|---|---|---|
| -40 C | 4.0206 MHz | +0.52% | +0.73% | +0.67% | 7 |
| -15 C | 4.0113 MHz | +0.28% | +0.50% | +0.46% | 7 |
| 0 C | 4.0045 MHz | +0.11% | +0.32% | +0.31% | 7 |
| 25 C | 3.9916 MHz | -0.21% | +0.00% | +0.00% | 7 |
| 50 C | 3.9762 MHz | -0.59% | -0.38% | -0.36% | 7 |
| 75 C | 3.9585 MHz | -1.04% | -0.83% | -0.78% | 7 |
| 100 C | 3.9374 MHz | -1.57% | -1.36% | -1.27% | 7 |
| 125 C | 3.9082 MHz | -2.30% | -2.09% | -1.89% | 6 |

From a tune at 25 C the cutoff moves +0.73% at -40 C and -2.09% at 125 C on the model (+0.67% and -1.89% on the transistors). The slope grows with temperature: the 50 C from 75 to 125 C move the model's cutoff 1.26%. So run a search after each power-up, and again whenever the die temperature has moved more than 50 C since the last search. Between searches the drift then stays within 1.3%, and with the worst tuned error of the third-order section recorded on this page (+2.88% at slow_passives_70c) the cutoff stays within 4.2% of 4 MHz. The eighth-order filter's drift was not run. Its worst tuned error, -4.37% at fast and -40 C, leaves 0.63% to the -5% limit, which this tt drift of the third-order section would use up on warming by about 55 C. So search the eighth-order filter again after each move of 25 C, until its own drift is run. These runs cover tt alone; the drift at the slow and fast corners was not run.

### IM3 against tone amplitude

`make model-im3` (also the last step of `make model-records`) fits the op-amps' cubic term from the transistor filter at tt with two 100 mV tones at the model's code nearest 4 MHz (7), runs the model with tones of 1 and 1.2 MHz at that code, and runs the tuned bench on the transistors at the tone amplitudes listed (`--at im3_amplitude=...`). Both take the worse third-order product over the last 5 us of a 7 us transient (a second transient with the held code after the search, on the transistors), and the model runs again with its distortion terms off, which gives the numerical floor of its transient. The target fails when the model lies more than 3 dB from the transistors at 50, 100 or 200 mV. The figures come from `make model-im3` at commit 36ec23f, with every drawn block extracted. At commit 562638c, with only the op-amps extracted, the transistors read -115.5, -101.8, -91.1, -83.6 and -31.2 dBc at the same amplitudes.

| Tone amplitude, each | Model | Model's floor | Transistors | Model less transistors |
|---|---|---|---|---|
| 25 mV | -114.4 dBc | -176.7 dBc | -114.3 dBc | -0.1 dB |
| 50 mV | -100.8 dBc | -176.7 dBc | -102.6 dBc | +1.8 dB |
| 100 mV | -90.1 dBc | -176.7 dBc | -91.3 dBc | +1.2 dB |
| 200 mV | -81.5 dBc | -176.7 dBc | -83.0 dBc | +1.4 dB |
| 400 mV | -76.0 dBc | -176.7 dBc | -31.1 dBc | the outputs clip |

| Step | Model slope | Transistor slope |
|---|---|---|
| 25 to 50 mV | 2.26 dB per dB | 1.95 dB per dB |
| 50 to 100 mV | 1.77 dB per dB | 1.86 dB per dB |
| 100 to 200 mV | 1.43 dB per dB | 1.39 dB per dB |
| 200 to 400 mV | 0.92 dB per dB | 8.61 dB per dB |

![IM3 against tone amplitude, model line and transistor points](plots/model_im3.png)

The plot is written by `make model-im3` from the runs above. A split of the transistor filter's lower product at 100 mV by each op-amp's input-referred distortion and its transfer to the output gave -100.9 dBc from the three op-amps together and -89.1 dBc from the rest, and a copy with every bank keeper replaced by a 1 Gohm resistor read -100.9 dBc (decks at tt outside the project's benches, code 7, extracted op-amp). That is why the model lumps most of its distortion into the banks' off bits. Their share falls as the code rises, so IM3 depends on the held code: at 100 mV the model reads -75.2 dBc at code 0 and -100.8 dBc at code 15 at tt. You can use the model for intermodulation up to 200 mV a tone. It has no hard output swing, so above about 330 mV, where the transistor outputs clip, it reads far too low.

At slow (code 1) and fast (code 14) the model with its cubic term from tt reads -85.0 and -75.9 dBc at 100 mV, against -83.8 and -77.4 dBc from the im3 bench at those corners (commit a69c3ed).

### What the model misses

| Miss | Size | Cause, as far as these runs show |
|---|---|---|
| Cutoff below the transistors' at every code | up to 0.79% (slow, code 0), within the 3% of model_agreement | the capacitance at the virtual grounds, the op-amp's 6 to 8% fit error from 2 to 8 MHz and the drawn banks' 15 fF away from their straight lines, each left out or approximate |
| Stopband shallower and peaking higher than the transistors' | 0.02 to 1.5 dB of stopband and up to 0.05 dB of peaking at the nearest code, most at slow (make model-records, commit 36ec23f) | not traced; before the rework of the op-amp the model's stopband was 0.3 to 0.6 dB deeper |
| IM3 above the transistors' from 50 to 200 mV | up to 1.8 dB at tt (50 mV), within the 3 dB of make model-im3 | the cubic term is fitted at 100 mV and the keeper law at DC |
| No hard output swing | 45 dB at 400 mV (model -76.0 dBc, transistors -31.1 dBc) | the outputs clip on the transistors |
| Drift at slow and fast | not run | the drift runs cover tt |

The planted fault bank_c13_fixed_units_lost drops fixed units of the bank of integrators 1 and 3 in a patched copy. In the clean-clone run at commit e13202f the faults check of `signoff run signoff/lpf.toml` caught it by model_cutoff, which read +5.48% at fast, outside the ±5% row; the three corners' figures ran from -1.05 to +5.48%.

## Special cases

| Case | Behaviour |
|---|---|
| start while a search runs | ignored until done |
| done does not rise | every bench fails after 60 reference periods |
| an unknown code bit | the logic outputs drive it at vdd/2, and every bench fails |
| a bank gate that disagrees with the held code | the bench prints the count as gate_errors and analyses with the levels the banks really see, and the row gate_levels fails at any count above 0 |
| power-up with the op-amp outputs latched near vdd | the filter returns to its common mode, and the search runs as usual (startup_latched bench) |
| power-up with the third-order section's outputs latched near vdd, in the eighth-order filter | the fifth-order section does not latch, both sections return to their common mode, and the search runs as usual (cascade_startup_latched bench) |
