# Self-tuned channel-select filter

This IP is an eighth-order elliptic channel-select low-pass filter for the baseband of a digital-broadcast receiver, on IHP SG13G2. A fully differential third-order active-RC section is followed in cascade by a fifth-order section, as in the CMMB elliptic filter paper (its Section 2, Fig. 1). The third-order section pre-attenuates the adjacent channels and sets the 4 MHz -3 dB cutoff with 0.1 dB of ripple, and the fifth-order section adds the selectivity, at least 70 dB from 8 to 20 MHz. An on-chip passive-integrator loop measures an RC replica against the reference clock and sets one 4-bit capacitor code for every bank of both sections, so that the cutoff holds within ±5% over process, 1.08 to 1.32 V and -40 to 125 C.

Each section simulates a doubly terminated LC ladder with leapfrog integrators, three in the third-order section and five in the fifth-order section. Each integrator uses the same drawn two-stage Miller op-amp, whose compensation capacitor is split in two with a resistor from the midpoint to ground, which extends the gain-bandwidth at the same current (the same paper, Section 3.1). The fifth-order section's op-amps run at 0.80 of the third-order section's bias. The tuning search is a SystemVerilog SAR that runs with the transistors through ngspice's d_cosim.

```
      vref  clk  rst_n  start                                 ibias
        |    |     |      |                                     |
   +----v----v-----v------v---------------+      +--------------v--------------+
   | tuner                                |      | bias mirrors, vcm divider   |
   |  replica R_int, C_int bank, threshold|      |  10 uA to each lpf3 op-amp  |--> vcm = 0.30 vdd
   |  clocked comparator, tune_sar (SV)   |      |  8 uA to each lpf5 op-amp   |
   |  std-cell drivers                    |      +-----------------------------+
   +------------------+-------------------+
                      | code<3:0> (held), done, to every bank of both sections
   inp/inn  +---------v----------------+  mid  +-------------------------------+  outp/outn
   -------->| lpf3: three op-amps,     |------>| lpf5: five op-amps, R/2 input,|---------->
            | banks in every integrator|       | banks in every integrator,    |
            | and in C2                |       | C2 and C4 coupling banks      |
            +--------------------------+       +-------------------------------+
```

The eighth-order filter's top level is `spice/lpf8_top.spice` and is signed off by `signoff/cascade.toml`. The third-order section alone, with its own top level `spice/lpf_top.spice` and the same ports, is signed off by `signoff/lpf.toml` against the specification's locked limits. Each drawn block has a configuration of its own: the op-amp `signoff/opamp.toml`, the banks `signoff/bank_c13.toml`, `signoff/bank_l2.toml` and `signoff/bank_c2.toml`, the replica `signoff/replica.toml` and the comparator `signoff/comparator.toml`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode at vcm, driven through 100 ohm a side |
| outp, outn | output | differential output, for a load of 10 kohm between them and 1 pF a side |
| vcm | output | 0.30 vdd from an rppd divider, for the stage that drives the filter |
| ibias | input | 10 uA bench current into the bias mirror |
| vref | input | 0.80 V reference for the tuning loop |
| clk | input | 24 MHz reference clock |
| rst_n, start | input | asynchronous reset (active low) and start of a tuning search |
| code<3:0>, done | output | held bank code and end of search |

## Use

You need the tools of this machine (ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with the flow scripts in `$FLOW_HOME`, KLayout, Magic and Netgen, Python 3 with NumPy) and the project's sign-off command `signoff`, which judges every figure against the specification. `signoff` is a tool the project needs, not part of it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

To tune the third-order section at the typical corner, print the code and the cutoff, and draw its response to `build/response_tt.png`, run:

```
make tune
```

`make tune` also builds the drawn blocks' extracted netlists and the filter's model, which every filter configuration loads. Then, to tune the eighth-order filter at the typical corner and print its code, cutoff, peaking and stopband, run:

```
signoff sim signoff/cascade.toml cascade_tune --corner tt --samples 0
```

To run the tests and the whole sign-off, which is the test command of CI, run:

```
make check
```

`make check` installs the Python packages it needs, builds the SAR for co-simulation, the filter's model and the drawn blocks' layouts and extracted netlists, runs the measurement tests and the SAR tests in Icarus, runs `signoff run` on the two filter configurations one after another, printing each log as it runs, and on the drawn blocks' configurations one after another beside them, printing their logs once they end, and prints `signoff/pending`. It fails on SIGNOFF FAIL or SIGNOFF ERROR. While you work on one bench, run it at one corner without mismatch, for example `signoff sim signoff/lpf.toml tune --corner tt --samples 0`.

Other targets run records that are too long for CI, each written into the datasheet with its run.

| Target | What it does |
|---|---|
| `make layout` | draws the op-amp, the three banks, the replica and the comparator into `build/gds/` and their pictures |
| `make plots` | the datasheet's plots of the tuned response of the third-order section and of the cascade, the code, the search and the noise |
| `make merit` | the third-order section's energy per pole, dynamic range and figure of merit |
| `make crossing` | every block bench (the three banks' bank_switch, replica_capacitance and comparator_offset among them), the third-order section's tune, tuned and start-up benches and the cascade's cascade_tune and cascade_tuned benches at each crossing of `benches/crossing.toml` |
| `make montecarlo` | the third-order section's tuned bench with 30 seeds at tt, slow and fast |
| `make model`, `make model-records`, `make model-im3` | the Verilog-A model, its response at every code, its drift and IM3 against tone amplitude |
| `make flow`, `make logic_power` | the SAR through the kit's stock OpenROAD flow, and its power from the routed netlist |

Every filter bench first runs the tuning search with the SAR in co-simulation, waits for done (at most 60 reference periods), fails on a time-out or an unknown code bit, and checks that the switch gates of every bank carry the held code. It then applies the code through series sources in the tuner and runs its own analyses in the same ngspice run, so the mismatch sample is kept. Each configuration makes one search for each corner and sample that a row needs and reads every row of that corner and sample from the same run. The `tuned` bench of the third-order section reads the supply power through the search, then the response, .noise at 1 MHz, the loop gains of the three op-amps and the two tones. The `cascade_tuned` bench reads the cascade's response and the loop gains of its eight op-amps. The short `tune` and `cascade_tune` benches, a search and a response, serve the function rows, the gate levels, the planted faults and the plots.

## Results

The figures below come from one clean-clone run of `.ci/run` at commit d3515b6, which took 1549 s (25.8 minutes) on this machine's 8 cores with nothing else running, the configurations one after another. A clean-clone run of commit f4682e5, which signs off the drawn blocks beside the filter configurations and starts the cascade's start-up runs first, gave every row figure the same in 1342 s (22.4 minutes) (the section Run time below). `signoff run` ended in SIGNOFF PASS for every configuration but `signoff/replica.toml`, which ended in SIGNOFF OPEN on its one row, listed in `signoff/pending`. Every row figure is the same, to the digits printed here, as in the clean-clone run at commit 98edf35, before the rows with samples moved to one search a sample. Rows with mismatch ran 10 fixed seeds at each corner. The corners are tt (1.2 V, 25 C), slow (ss, 1.08 V, 125 C, rppd and cap_cmim wcs) and fast (ff, 1.32 V, -40 C, bcs).

The column Extracted says which blocks each row simulated from their drawn layouts (capacitance only, parallel fingers merged). "Drawn blocks" means every op-amp, the third-order section's three banks, the replica and the comparator. The blocks that are not drawn (the fifth-order section's banks, the bias, the vcm divider, the threshold divider and the standard cells) are on the schematic with estimated wire loads, which is why sign-off prints such rows as met on the schematic.

### Drawn blocks

Each drawn block is signed off alone by its configuration of kind analog, with DRC (the kit's KLayout deck), LVS (Magic and netgen) and one row of the project's own on its extracted netlist at tt, slow and fast.

| Block | Area | DRC | LVS | Row | Limit | Worst, corner | Status |
|---|---|---|---|---|---|---|---|
| opamp | 9,788 um2 | 0 | match | phase margin alone | at least 50 deg | 52.5 deg, fast | met |
| bank_c13 | 20,737 um2 | 0 | match | R_on C of bit 3 | at most 0.2 ns | 0.154 ns, slow | met |
| bank_l2 | 19,986 um2 | 0 | match | R_on C of bit 3 | at most 0.2 ns | 0.146 ns, slow | met |
| bank_c2 | 6,672 um2 | 0 | match | R_on C of bit 3 | at most 0.2 ns | 0.190 ns, slow | met |
| replica | 23,477 um2 | 0 | match | integrating capacitance against (K + n) units, codes 0, 7, 15 | within ±0.5% | +0.93%, fast, code 0 | missed (pending) |
| comparator | 4,697 um2 | 0 | match | input offset, 10 seeds | within ±3 mV | -2.22 mV, fast | met |

### Eighth-order filter

Every row of `signoff/cascade.toml` is the project's own, with the limits of the plan. The cutoff, stopband, peaking and margin rows read one AC response and the eight op-amps' loop gains after each search, in the cascade_tuned bench.

| Row | Limit | Bench | Extracted | tt | Worst, corner | Status |
|---|---|---|---|---|---|---|
| cascade_cutoff, with mismatch | within ±5% | cascade_tuned | drawn blocks | -1.03 to -0.67% (code 7) | +4.28%, slow, seed 6 | met |
| cascade_stopband, 8 to 20 MHz | at least 70 dB | cascade_tuned | drawn blocks | 77.21 to 77.34 dB | 76.43 dB, slow | met |
| cascade_peaking below 3.6 MHz | at most 0.6 dB | cascade_tuned | drawn blocks | 0.031 to 0.055 dB | 0.475 dB, slow | met |
| cascade_im3, two 100 mV tones | at most -60 dBc | cascade_im3 | drawn blocks | -81.8 dBc | -70.2 dBc, fast | met |
| cascade_noise at 1 MHz | at most 60 nV/rtHz | cascade_noise | drawn blocks | 55.7 nV/rtHz | | met |
| cascade_phase_margin, eight op-amps | at least 50 deg | cascade_tuned | drawn blocks | 59.7 deg | 57.5 deg, fast | met |
| cascade_cm_phase_margin, eight op-amps | at least 50 deg | cascade_tuned | drawn blocks | 56.8 deg | 54.1 deg, fast | met |
| cascade_gain_margin, eight op-amps | at least 10 dB | cascade_tuned | drawn blocks | 14.29 dB | 12.75 dB, fast | met |
| cascade_power, tuning loop running | at most 8.0 mW | cascade_power | drawn blocks | 7.60 mW | | met |
| cascade_startup, output common-mode error | at most 50 mV | cascade_startup | drawn blocks | 3.5 mV | 7.3 mV, slow | met |
| startup_latched, third-order section latched | at most 50 mV | cascade_startup_latched | drawn blocks | 3.5 mV | 7.3 mV, slow | met |
| gate_levels | 0 | cascade_tune | drawn blocks | 0 | 0 at every corner | met |
| cascade_function, nominal stopband | at least 70 dB | cascade_tune | drawn blocks | 77.26 dB | 76.49 dB, slow | met |
| cascade_cutoff_stretch | within ±3% | cascade_tuned | drawn blocks | -1.03 to -0.67% | +4.28%, slow; -4.18%, fast | missed (stretch, pending) |
| cascade_im3_stretch | at most -70 dBc | cascade_im3 | drawn blocks | -81.8 dBc | | met (stretch) |

The planted fault c4_coupling_straight, the C4 coupling bank wired straight into integrator 5, fails cascade_function. The fifth-order section's op-amps run at 8 uA, 0.80 of the third-order section's bias.

### Third-order section

The rows marked as the project's own are the project's; every other row is the specification's, with its locked limits.

| Row | Limit | Bench | Extracted | tt | Worst, corner | Status |
|---|---|---|---|---|---|---|
| function_typical, cutoff error | within ±5% | tune | drawn blocks | +0.12% (code 7) | | met |
| function, cutoff error | within ±5% | tune | drawn blocks | +0.12% | +2.12%, slow (code 1) | met |
| cutoff, with mismatch | within ±5% | tuned | drawn blocks | +0.01 to +0.16% | +2.16%, slow | met |
| stopband, 8 to 20 MHz | at least 24 dB | tuned | drawn blocks | 28.63 to 28.68 dB | 28.30 dB, slow | met |
| peaking below 3.6 MHz | at most 0.6 dB | tuned | drawn blocks | 0.22 to 0.24 dB | 0.43 dB, slow | met |
| im3, two 100 mV tones | at most -60 dBc | tuned | drawn blocks | -91.7 to -91.1 dBc | -82.5 dBc, fast | met |
| noise at 1 MHz | at most 60 nV/rtHz | tuned | drawn blocks | 34.7 to 34.8 nV/rtHz | | met |
| phase_margin, differential | at least 50 deg | tuned | drawn blocks | 58.8 deg | 56.4 deg, fast | met |
| cm_phase_margin | at least 50 deg | tuned | drawn blocks | 55.6 deg | 52.9 deg, fast | met |
| power, tuning loop running | at most 4.5 mW | tuned | drawn blocks | 3.30 to 3.46 mW | | met |
| startup, output common-mode error | at most 50 mV | startup | drawn blocks | 3.5 mV | 7.3 mV, slow | met |
| model_agreement, model against transistors | within 3% | model | model; its transistor filter has the drawn blocks | 0.63% | 0.79%, slow | met |
| logic_bench, failed checks | 0 | sar_bench | none, RTL in Icarus | 0 of 102 cases | | met |
| logic_reset, unknown outputs | 0 | sar_reset | none, RTL in Icarus | 0 of 1968 checks | | met |
| route_violations | 0 | sar_flow | routed SAR | 0 | | met |
| setup_slack, slow and fast, 5% derate | at least 0 ns | sar_flow | routed SAR | 3.03 ns | | met |
| hold_slack, slow and fast, 5% derate | at least 0 ns | sar_flow | routed SAR | 0.19 ns | | met |
| cutoff_stretch | within ±3% | tuned | drawn blocks | +0.01 to +0.16% | +2.16%, slow | met (stretch) |
| im3_stretch | at most -70 dBc | tuned | drawn blocks | -91.3 dBc | | met (stretch) |
| gain_margin, project's own | at least 10 dB | tuned | drawn blocks | 14.33 dB | 12.79 dB, fast | met |
| gate_levels, project's own | 0 | tune | drawn blocks | 0 | 0 at every corner | met |
| startup_latched, project's own | at most 50 mV | startup_latched | drawn blocks | 3.5 mV | 7.3 mV, slow | met |
| opamp_headroom, project's own | at least 50 mV | opamp_headroom | none, op-amp schematic | 169 mV | 66.7 mV, slow | met |
| model_cutoff, project's own | within ±5% | model | model, fitted to the drawn blocks | -0.21% | +1.40%, slow | met |

The same run caught every planted fault: sar_inverted_decision (logic_bench), bank_c13_fixed_units_lost (model_cutoff), code_reversed and comparator_stuck_low (function_typical), c2_bit_cut (gate_levels), c4_coupling_straight in the cascade's configuration (cascade_function), and in the drawn blocks' configurations miller_plates_reversed in the op-amp and bank_unit_off_plate_line in bank_c13 (both LVS). The faults in drawn cells rebuild the block's layout and extracted netlist from the patched cell.

`signoff/pending` lists what is still open, all of it the project's own items and none a row of the specification: the replica's capacitance row, the cascade's stretch cutoff row, the drawn banks' area against the plan's passive budget, the op-amp's headroom at one crossing and its gain, bandwidth, noise and common-mode margin budgets, the third-order section's common-mode margin at one crossing, and the whole of CI against the plan's 20 minutes. The datasheet in `doc/datasheet.md` has the drawn blocks, the fifth-order section, the corners, crossings, Monte Carlo spreads, the model and the logic, and `doc/design_review.rst` the design review with the test that covers each case.

## Run time

The whole of CI, a clean clone run with `.ci/run` and an empty HOME on this machine's 8 cores with nothing else running, took 1342 s (22.4 minutes) at commit f4682e5. There the drawn blocks' configurations ran one after another beside the cascade's and ended after about 5 minutes, the cascade's configuration took about 800 s (750 s of rows and 50 s of its planted fault) and the third-order section's 478 s (361 s of rows and 117 s of its faults), after about 60 s of tests and builds. At commit d3515b6, with every configuration one after another, the run took 1549 s (25.8 minutes): 722 s for `signoff/cascade.toml` (656 s of rows and 65 s of its planted fault), 578 s for `signoff/lpf.toml` (437 s of rows and 140 s of its faults), about 185 s for the six drawn blocks' configurations together, and about 65 s of tests and builds before them. The same work took 2536 s (42.3 minutes) at commit 5045bda, where every bench made a search of its own. The plan aims at 20 minutes, which is missed and listed in `signoff/pending`.

The table gives each filter bench's runs and core-seconds in both runs, from its run folders (each run's log time less its deck's, `python3 benches/figures.py cost build/signoff/NAME/spec --benches ...`). At f4682e5 the cascade's runs shared the cores with the drawn blocks' configurations for their first 5 minutes, so its runs read longer, and the third-order section's, alone on the machine, shorter.

| Configuration | Bench | Runs | Core-seconds, d3515b6 | Core-seconds, f4682e5 |
|---|---|---|---|---|
| lpf | tuned | 31 | 2605 | 2082 |
| lpf | tune | 3 | 129 | 101 |
| lpf | startup | 3 | 318 | 266 |
| lpf | startup_latched | 3 | 187 | 164 |
| lpf | model, opamp_headroom, sar_flow, sar_bench, sar_reset | 9 | 123 | 118 |
| lpf | all rows | 49 | 3363 | 2730 |
| lpf | five planted faults | 9 | 286 | 261 |
| cascade | cascade_tuned | 30 | 2926 | 3448 |
| cascade | cascade_tune | 3 | 184 | 135 |
| cascade | cascade_im3 | 3 | 293 | 258 |
| cascade | cascade_noise | 1 | 53 | 48 |
| cascade | cascade_power | 1 | 100 | 76 |
| cascade | cascade_startup | 3 | 727 | 1078 |
| cascade | cascade_startup_latched | 3 | 427 | 742 |
| cascade | all rows | 44 | 4710 | 5785 |
| cascade | planted fault | 3 | 166 | 128 |

The rows of both filter configurations took 8,073 core-seconds at d3515b6 and 8,515 at f4682e5, against 15,860 at commit 5045bda (8,124 and 7,739). The datasheet's section Run time gives the cost of one corner and sample before and after, and the two search tolerances run by run.

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one subcircuit a file |
| `spice/` | the two filter sections, the tuner and the two top levels |
| `rtl/` | the tuning search and its co-simulation wrapper |
| `flow/` | the SAR's run through the stock OpenROAD flow and its power estimate |
| `model/` | the third-order section's Verilog-A model |
| `layout/` | a layout script for each drawn block, the shared drawing module and MIM array, the finger merge and the pictures |
| `benches/` | ngspice decks; `benches/include/` holds the fixture and the tuning run that every filter bench shares |
| `measure/` | measurements, model fits and plots, with their tests in `tests/` |
| `sizing/` | gm/ID tables (`make gmid`), the op-amp and bank sizing and the area estimates (`make sizing`) |
| `signoff/` | the configurations, the copies of the specification's limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
