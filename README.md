# Self-tuned channel-select filter

This IP is a fully differential third-order elliptic active-RC low-pass section for the baseband of a digital-broadcast receiver, on IHP SG13G2. It has a 4 MHz -3 dB cutoff and 0.1 dB of passband ripple. An on-chip passive-integrator loop measures an RC replica against the reference clock and sets a 4-bit capacitor code, so that the cutoff holds within ±5% over process, 1.08 to 1.32 V and -40 to 125 C.

The section simulates a doubly terminated LC ladder with three leapfrog integrators (the CMMB elliptic filter paper, Section 2). Each integrator uses a two-stage Miller op-amp whose compensation capacitor is split in two, with a resistor from the midpoint to ground, which extends the gain-bandwidth at the same current (the same paper, Section 3.1). The tuning search is a SystemVerilog SAR that runs with the transistors through ngspice's d_cosim.

```
      vref  clk  rst_n  start                         ibias
        |    |     |      |                             |
   +----v----v-----v------v---------------+      +------v------+
   | tuner                                |      | bias mirror |--> 10 uA to each op-amp
   |  replica R_int, C_int bank, threshold|      | vcm divider |--> vcm = 0.30 vdd
   |  clocked comparator, tune_sar (SV)   |      +-------------+
   |  std-cell drivers                    |
   +------------------+-------------------+
                      | code<3:0> (held), done
   inp/inn  +---------v-------------------------------------------+  outp/outn
   -------->| lpf3: three op-amps, rppd unit resistors,           |---------->
            | cap_cmim banks in every integrator and in C2        |
            +-----------------------------------------------------+
```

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

Since that run the op-amp is drawn and every filter bench simulates it extracted (capacitance only, parallel fingers merged), vcm moved to 0.30 vdd, integrator 2 has capacitors across its virtual grounds and the CMFB pair was resized. Single runs of the changed design are recorded in `doc/notes.md` and the datasheet, each with its bench, corner and commit; a whole sign-off run of it is not recorded here yet, so the table below is that of the first cut.

Every figure below comes from the schematic (kit junction areas and estimated wire loads, no extracted layout), from `signoff run signoff/lpf.toml` at commit 1abe373. Rows with mismatch ran 10 fixed seeds at each corner listed. The corners are tt (1.2 V, 25 C), slow (ss, 1.08 V, 125 C, rppd and cap_cmim wcs) and fast (ff, 1.32 V, -40 C, bcs).

| Row | Limit | Bench | tt | Worst, corner | Status |
|---|---|---|---|---|---|
| function_typical, cutoff error | within ±5% | tune | -0.01% (code 7) | | met |
| function, cutoff error | within ±5% | tune | -0.01% | +1.28%, slow (code 1) | met |
| cutoff, with mismatch | within ±5% | tune | -0.15 to -0.02% | +1.27%, slow | met |
| stopband, 8 to 20 MHz | at least 24 dB | ac | 29.4 dB | 29.15 dB, slow | met on the schematic, extracted op-amp pending |
| peaking below 3.6 MHz | at most 0.6 dB | ac | 0.13 dB | 0.22 dB, slow | met |
| im3, two 100 mV tones | at most -60 dBc | im3 | -87.0 to -82.4 dBc | -78.3 dBc, slow | met |
| noise at 1 MHz | at most 60 nV/rtHz | noise | 33.2 nV/rtHz | | met |
| phase_margin, differential | at least 50 deg | stability | 64.6 deg | 60.8 deg, fast | met on the schematic, extracted op-amp pending |
| cm_phase_margin | at least 50 deg | stability | 55.5 deg | 52.5 deg, slow | met |
| power, tuning loop running | at most 4.5 mW | power | 3.41 mW | | met |
| startup, output common-mode error | at most 50 mV | startup | 10.5 mV | 31.4 mV, slow | met |
| logic_bench, failed checks | 0 | sar_bench | 0 of 32 cases | | met |
| logic_reset, unknown outputs | 0 | sar_reset | 0 of 420 checks | | met |
| cutoff_stretch | within ±3% | tune | -0.15 to -0.02% | +1.27%, slow | met (stretch) |
| im3_stretch | at most -70 dBc | im3 | -84.8 dBc | | met (stretch) |
| model_agreement | within 3% | model | | | not built |
| route_violations, setup_slack, hold_slack | 0, 0 ns, 0 ns | sar_flow | | | not built |

The last verdict of that run is SIGNOFF OPEN: every row that fails is listed in `signoff/pending`, with the parts not built yet (the Verilog-A model, the SAR's OpenROAD flow, the op-amp layout and the faults that go with them). The datasheet in `doc/datasheet.md` has the corner and crossing runs, and `doc/design_review.rst` the design review with the test that covers each case.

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
| `sizing/` | gm/ID tables (`make gmid`) and the op-amp and bank sizing (`make sizing`) |
| `signoff/` | the configuration, the copy of the specification's limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
