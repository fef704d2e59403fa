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

The eighth-order filter's top level is `spice/lpf8_top.spice` and is signed off by `signoff/cascade.toml`. The third-order section alone, with its own top level `spice/lpf_top.spice` and the same ports, is signed off by `signoff/lpf.toml` against the specification's locked limits, and the drawn op-amp by `signoff/opamp.toml`.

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

To tune the filter at the typical corner, print the code and the cutoff, and draw the response to `build/response_tt.png`, run:

```
make tune
```

To run the tests and the whole sign-off, which is the test command of CI, run:

```
make check
```

`make check` installs the Python packages it needs, builds the SAR for co-simulation, the filter's model and the op-amp's layout, runs the measurement tests and the SAR tests in Icarus, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It fails on SIGNOFF FAIL or SIGNOFF ERROR. While you work on one bench, run it at one corner without mismatch, for example `signoff sim signoff/lpf.toml tune --corner tt --samples 0`.

Other targets run records that are too long for CI, each written into the datasheet with its run.

| Target | What it does |
|---|---|
| `make layout` | draws the op-amp into `build/gds/opamp.gds` and its picture |
| `make plots` | the datasheet's plots of the tuned response, the code, the search and the noise |
| `make merit` | energy per pole, dynamic range and figure of merit |
| `make crossing` | every block bench and the filter benches at each crossing of `benches/crossing.toml` |
| `make montecarlo` | the tune and stability benches with 30 seeds at tt, slow and fast |
| `make model`, `make model-records`, `make model-im3` | the Verilog-A model, its response at every code, its drift and IM3 against tone amplitude |
| `make flow`, `make logic_power` | the SAR through the kit's stock OpenROAD flow, and its power from the routed netlist |

Every filter bench first runs the tuning search with the SAR in co-simulation, waits for done (at most 60 reference periods), fails on a time-out or an unknown code bit, and checks that the switch gates of every bank carry the held code. It then applies the code through series sources in the tuner and runs its own analysis in the same ngspice run, so the mismatch sample is kept.

## Results

The figures below come from one clean-clone run of `.ci/run` at commit 8f9c873, which took 707 s on this machine's 8 cores. `signoff run signoff/lpf.toml` and `signoff run signoff/opamp.toml` both ended in SIGNOFF PASS. Every filter figure comes from transistors with the op-amp extracted from its layout (capacitance only, parallel fingers merged) and every other block on the schematic; sign-off prints such rows as met on the schematic, because the other blocks have no layout. Rows with mismatch ran 10 fixed seeds at each corner. The corners are tt (1.2 V, 25 C), slow (ss, 1.08 V, 125 C, rppd and cap_cmim wcs) and fast (ff, 1.32 V, -40 C, bcs).

| Row | Limit | Bench | tt | Worst, corner | Status |
|---|---|---|---|---|---|
| function_typical, cutoff error | within ±5% | tune | +0.39% (code 7) | | met |
| function, cutoff error | within ±5% | tune | +0.39% | +1.90%, slow (code 1) | met |
| cutoff, with mismatch | within ±5% | tune | +0.18 to +0.40% | +1.92%, slow | met |
| stopband, 8 to 20 MHz | at least 24 dB | ac | 29.46 to 29.48 dB | 29.26 dB, slow | met |
| peaking below 3.6 MHz | at most 0.6 dB | ac | 0.17 dB | 0.30 dB, slow | met |
| im3, two 100 mV tones | at most -60 dBc | im3 | -91.3 to -90.8 dBc | -77.3 dBc, fast | met |
| noise at 1 MHz | at most 60 nV/rtHz | noise | 34.6 to 34.8 nV/rtHz | | met |
| phase_margin, differential | at least 50 deg | stability | 63.7 deg | 60.0 deg, fast | met |
| cm_phase_margin | at least 50 deg | stability | 60.0 deg | 57.2 deg, fast | met |
| power, tuning loop running | at most 4.5 mW | power | 3.31 to 3.40 mW | | met |
| startup, output common-mode error | at most 50 mV | startup | 3.5 mV | 7.3 mV, slow | met |
| model_agreement, model against transistors | within 3% | model | 0.54% | 0.75%, slow | met |
| logic_bench, failed checks | 0 | sar_bench | 0 of 102 cases | | met |
| logic_reset, unknown outputs | 0 | sar_reset | 0 of 1968 checks | | met |
| route_violations | 0 | sar_flow | 0 | | met |
| setup_slack, slow and fast, 5% derate | at least 0 ns | sar_flow | 3.03 ns | | met |
| hold_slack, slow and fast, 5% derate | at least 0 ns | sar_flow | 0.19 ns | | met |
| cutoff_stretch | within ±3% | tune | +0.18 to +0.40% | +1.92%, slow | met (stretch) |
| im3_stretch | at most -70 dBc | im3 | -91.2 dBc | | met (stretch) |
| gate_levels, project's own | 0 | tune | 0 | 0 at every corner | met |
| startup_latched, project's own | at most 50 mV | startup_latched | 3.5 mV | 7.3 mV, slow | met |
| opamp_headroom, project's own | at least 50 mV | opamp_headroom | 169 mV | 66.7 mV, slow | met |
| model_cutoff, project's own | within ±5% | model | -0.13% | +1.12%, slow | met |
| opamp.toml phase margin, op-amp alone, extracted | at least 50 deg | opamp | 57.9 deg | 51.7 deg, fast | met |

The same run caught every planted fault: sar_inverted_decision (logic_bench, 102 failures), bank_c13_fixed_units_lost (model_cutoff, +5.65% at fast), code_reversed (function_typical, -18.6%), comparator_stuck_low (function_typical, +31.1%), c2_bit_cut (gate_levels, 2 at fast), and in the op-amp's configuration miller_plates_reversed (LVS). The op-amp's layout has 0 DRC errors, matches its schematic and takes 9,007 um2. A clean clone of commit c46bce5, which changes only the search plot's reading, its test and documents, passed `.ci/run` again in 636 s with every row figure the same.

`signoff/pending` lists what is still open, all of it the project's own items and none a row of the specification: the op-amp's headroom at one crossing and its gain, bandwidth, noise and common-mode margin budgets. The datasheet in `doc/datasheet.md` has the corners, crossings, Monte Carlo spreads, the model and the logic, and `doc/design_review.rst` the design review with the test that covers each case.

## Files

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one subcircuit a file |
| `spice/` | the filter section, the tuner and the top level |
| `rtl/` | the tuning search and its co-simulation wrapper |
| `flow/` | the SAR's run through the stock OpenROAD flow and its power estimate |
| `model/` | the filter's Verilog-A model |
| `layout/` | the op-amp's layout script, its finger merge and its picture |
| `benches/` | ngspice decks; `benches/include/` holds the fixture and the tuning run that every filter bench shares |
| `measure/` | measurements, model fits and plots, with their tests in `tests/` |
| `sizing/` | gm/ID tables (`make gmid`), the op-amp and bank sizing and the area estimates (`make sizing`) |
| `signoff/` | the configuration, the copy of the specification's limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
