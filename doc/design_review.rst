Design review
=============

The plan was reviewed by reading and arithmetic before any design work, and again for the path from the held code to the banks. Each finding below is a failing case with its fix and the test or run that covers it. The column "Covered by" names what runs now. A finding whose test is still to be built says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The SAR keeps a bit while the replica's RC is below target, so a replica of C0 + (n + 1/2) dC truncates one code low (code 6 at typical, +3.4% cutoff).
     - serious
     - The replica's fixed part is C0 - dC/2, less the comparator's input capacitance, so the search rounds.
     - ``tests/sar/tune_sar_bench.sv`` (loop model at ideal codes k - 0.4 and k + 0.4 for every k, from both sides), the ``tune`` bench at tt (code 7).
   * - R2
     - A fixed C2 keeps the RC spread after tuning (cutoff -2% slow, +2.4% fast, stopband 27 dB at slow).
     - serious
     - The C2 coupling capacitors are banks driven by the same code.
     - ``cells/bank_c2.spice``, the ``tune`` and ``tuned`` benches at every corner, and ``make crossing`` at wcs rppd and cap_cmim at 70 C (code 1, cutoff +2.06%, commit 758f803, schematic).
   * - R3
     - An anti-pole-split op-amp's gain at 4 MHz is past -90 degrees, so 1/A has a negative real part that raises the cutoff unseen by the loop.
     - serious
     - The op-amp holds -Re(1/A) at 4 MHz within 0.33%, and the typical shift is pre-distorted in the capacitors.
     - ``benches/opamp.sp`` prints abs(A), its phase and -Re(1/A) at 4 MHz (40.7 dB, -100.7 degrees, 0.17% at tt, commit 758f803, schematic). The filter banks carry a 0.9% pre-distortion against the replica.
   * - R4
     - The comparator's input and the off bits' switch junctions add capacitance on the replica node that the filter banks do not have.
     - serious
     - A PMOS-input comparator, its input capacitance taken out of the replica's fixed part, replica switches at the ground end.
     - The ``tune`` bench prints the replica node's capacitance at codes 0, 7 and 15 beside a filter bank's.
   * - R5
     - At ss, -40 C and 1.08 V a bank switch sized at the slow corner has too little overdrive.
     - moderate
     - vcm is 0.30 vdd (0.40 in the first cut), and the switches are long-channel and sized at the slow-cold crossing.
     - ``make crossing``: the bank switch bench at ss, -40 C, 1.08 V (238 mV of overdrive, at most 0.135 ns) and the tune bench there (code 2, cutoff -0.06%), commit 758f803, schematic.
   * - R6
     - A bench that reads the code at a fixed time passes with a loop that never ran.
     - moderate
     - The held code resets to 0, and every bench waits for done within 60 reference periods and fails on a time-out or an unknown code bit.
     - ``benches/include/tuning.control``, and the planted fault ``comparator_stuck_low``, which must fail ``function_typical``.
   * - R7
     - The passive area was short of the banks, the C2 banks, the replica and the rule overhead.
     - moderate
     - The area budget is 0.06 mm2.
     - ``sizing/area.py`` sums the netlists' passives with the rule overheads, and ``sizing/mim_array.py`` recounts the MIM overhead from the kit's rules: 0.0566 mm2 outside the op-amps with the 9.6 kohm unit resistor, 0.0569 mm2 with the banks as dense arrays and 0.0629 mm2 as the kit's PCells side by side.
   * - P1
     - Benches that set the banks themselves hide a code path that is reversed, inverted or cut between the SAR and the banks.
     - serious
     - The banks stay wired to the code buffers during the search, and each bank takes its gates through resistors of its own, so that every bank has its own gate nets. After done, every bank's gate levels are read and compared with the held code, at the end of the search and at the operating point of the analysis that follows. Each disagreement is printed (gate_errors), and the analysis runs with the levels the banks really see, so the fault shows in the figures.
     - ``benches/include/tuning.control`` in every filter bench, and the planted fault ``code_reversed``, which fails ``function_typical`` (-18.9%). A single bit cut from one bank may move the cutoff by less than the limit, so the row ``gate_levels`` holds gate_errors at 0 (see F5).
   * - F1
     - The op-amp cell held the common-mode probe sources and five wire estimates, so the drawn op-amp could not match it in LVS, and the stability bench could not reach the probe in an extracted netlist.
     - serious
     - The sensing node (cms) and the CMFB gate (cmg) are two pins of the op-amp, joined in ``lpf3`` through the probe pair beside the differential probes. The op-amp cell holds kit devices only, and the output wire estimates moved to ``lpf3`` until the op-amp was drawn.
     - ``signoff run signoff/opamp.toml`` (DRC, LVS match, SIGNOFF PASS), and the loop gains of the ``tuned`` bench with the extracted op-amp in ``signoff run signoff/lpf.toml``.
   * - F2
     - An ideal amplifier that reads the chip's own vcm drives the input, so the input common mode is exactly 0.40 vdd at every corner, seed and instant of the supply ramp, while the port allows vcm ±50 mV.
     - serious
     - Every filter bench drives the input from a common mode of its own, 0.30 of the bench supply, through 100 ohm a side. The parameter ``input_common_offset`` (0 by default) moves it, and a corner sets it.
     - ``benches/include/fixture.inc``, and ``make crossing`` at the crossings ``slow_cold_cm_low`` and ``slow_cold_cm_high`` (ss, -40 C, 1.08 V, wcs passives, -50 and +50 mV) with the tune, stability and startup benches (commit 5549cf9, schematic): code 2 and cutoff -0.06% at both, differential margin 41.2 and 38.0 deg (op-amp 2, against 39.7 at slow_cold, below 50 and listed in ``signoff/pending``). The opamp bench takes no input common mode yet, so its tail headroom with +50 mV is not read there.
   * - F3
     - The CMFB tail and other stacked devices were never checked for headroom. At ss, -40 C, 1.08 V the CMFB tail was in triode.
     - serious
     - The headroom bench prints the Vds above Vdsat of every stacked device with the input common mode at vcm and vcm +-50 mV, and its least as ``headroom_mv``, a row of the project's own (``opamp_headroom``, at least 50 mV). vcm moved from 0.40 to 0.30 vdd, and the CMFB pair runs in 4 um fingers. The attempts are in the design notes.
     - ``opamp_headroom`` at tt, slow and fast in sign-off, and at every crossing in ``make crossing``. The first-stage loads at ff, 125 C, 1.08 V stay short and are listed in ``signoff/pending``.
   * - F4
     - The SAR takes an asynchronous start into four groups of flops, so a start inside a clock edge's window leaves the search stalled with code 0.
     - serious
     - start passes two flops and its edge is taken after them. Reset asserts at once and releases two clock edges later. A search now ends 50 or 51 reference periods after start, under the time-out of 60.
     - ``sar_bench`` steps start across a whole period and across the edge in 0.1 ns steps (102 cases, 0 failures) and ``sar_reset`` steps the release of reset across an edge in 0.25 ns steps (1968 checks, 0 unknown outputs), both in Icarus at commit 3e0bcdb. The flow's SDC in ``flow/`` declares start and rst_n asynchronous. The co-simulated tune bench at tt returns code 7 after 50.6 periods (commit 4bba5b7, extracted op-amp).
   * - F5
     - A bank gate that disagrees with the held code gates nothing. Bit 3 of one C2 bank cut at fast moves the cutoff from +0.59% to +0.43%, and every row is met.
     - serious
     - A row of the project's own, ``gate_levels``, holds ``tune.gate_errors`` at 0 at every corner.
     - The ``tune`` bench prints gate_errors = 0 at tt, slow and fast (commit ed17681, schematic). The planted fault ``c2_bit_cut`` ties the gate line of bit 3 of ``xcouple31p`` to vss, prints gate_errors = 2 at fast and fails ``gate_levels`` (``signoff sim`` on a patched copy, same commit).
   * - F6
     - vref is an ideal source, and the replica charges from it through 48 kohm (57.6 kohm since the unit resistor became 9.6 kohm), so every 480 ohm (now 576 ohm) of reference impedance adds 1% to the replica's RC.
     - moderate
     - Every filter bench and the tuner bench drive vref through 100 ohm (``reference_resistance``), and the datasheet states the cutoff error per 100 ohm.
     - ``benches/include/fixture.inc`` and ``benches/tuner.sp``. The tuner bench at tt with 100 and 580 ohm (commit 5549cf9, schematic) gives about +0.15% of cutoff for each 100 ohm, code 7 in both.
   * - F7
     - The comparator output reaches the result and the trial code through two flops in parallel.
     - moderate
     - The comparator's decision is registered once, and the result, the trial code and the held code all read that register.
     - ``sar_bench`` (every code) and the planted fault ``sar_inverted_decision``, which now inverts that register and fails ``logic_bench`` with 102 failures (patched copy, commit 3e0bcdb).
   * - F8
     - The start-up bench fed bias and reference before the supply, and never started from the latched state.
     - moderate
     - ibias and vref ramp with the supply in the fixture. The ``startup_latched`` bench starts with every op-amp output at vdd - 70 mV and the inputs at 0.68 vdd, holds the input common mode at the supply for 1 us, then searches. Its row of the project's own, ``startup_latched``, holds cm_error_mv at 50 mV at every corner.
     - ``startup`` and ``startup_latched`` at tt, slow and fast (commit ed17681, schematic): done rises with codes 7, 1 and 14, gate_errors = 0, cm_error_mv 10.5, 31.4 and 5.8 for both.
   * - F9
     - The stability bench read the margin at the first and last 0 dB crossings only, and printed no gain margin.
     - moderate
     - The filter benches' loop-gain analyses (now in ``tuned`` and ``cascade_tuned``) and the opamp bench write each loop gain as a table, and ``measure.loop_gain`` reads every 0 dB crossing and the gain at every -180 degree crossing. A common-mode loop that is positive at DC (a positive inner loop through the input common mode) is read by the phase it has turned up from 180 degrees.
     - ``tests/test_loop_gain.py`` (known two-pole and three-pole margins, three crossings, a loop with one right-half-plane pole, missing and garbled tables), and the tuned benches and the opamp bench in every sign-off run.
   * - F10
     - The cutoff drift after a tune at 25 C is not stated.
     - moderate
     - ``make model-records`` runs the Verilog-A model with the code held after a tune at 25 C from -40 to 125 C, beside the transistors. The datasheet states the drift and the retune policy that follows from it: search after power-up and again whenever the die has moved more than 50 C since the last search.
     - ``make model-records`` at tt (commit e58a5c4, model and extracted op-amp): code 7 held, the model moves +0.86% at -40 C and -2.30% at 125 C, the transistors +0.74% and -2.04%. The drift was run at tt only.
   * - F11
     - The sign-off run left little room for the extracted op-amp and what is still to come.
     - moderate
     - The tuning transient takes a 2 ns maximum step and ends 60 ns after done (at 2.65 us at the latest, which holds the time-out). The filter benches run on KLU with ngspice's usual truncation tolerance (xtrtol = 7), and the IM3 bench reads its tones in a second transient with the held code, 2 us of settling and a 5 us window at a 1 ns step. The filter benches simulate the extracted op-amp with its parallel fingers merged, which took a tune run from 330 s back to 101 s of CPU time. Runs that show the figures did not move are in the datasheet's Run time section.
     - The CI time in the datasheet's Run time section.
   * - G1
     - The signed-off differential loops kept 3.99 dB of gain margin at fast_slow_passives (op-amp 1), 4.9 dB at slow_cold and 5.75 to 6.38 dB at fast over 30 seeds, because Rz's zero near 170 MHz held the loop gain within 3 dB of unity from 230 to 565 MHz.
     - serious
     - Rz falls from 1.25 kohm to 470 ohm, so the stretch above its zero sits near -11 dB and the zero lies above the second pole, and CC1, CC2 (1.79 pF) and R1 (1.88 kohm) buy the phase margin back. The op-amp is drawn again (9,788 um2). Both configurations hold a gain-margin row of the project's own, at least 10 dB at every corner with 10 seeds: ``gain_margin`` in ``signoff/lpf.toml`` and ``cascade_gain_margin`` in ``signoff/cascade.toml``. The attempts are in the design notes.
     - The ``tuned`` bench prints gm_db, the least of every op-amp's, and ``gain_margin`` reads it at tt, slow and fast with 10 seeds in every sign-off run. ``make crossing`` at commit 0abf259 reads at least 10.76 dB (fast_slow_passives) at every crossing, and ``make montecarlo`` at commit 562638c at least 13.37, 14.95 and 11.85 dB at tt, slow and fast over 30 seeds (datasheet, sections Crossings and Monte Carlo, extracted op-amp).
   * - G2
     - The specification's fifth-order section in cascade was not built, and ``signoff/pending`` did not list it.
     - moderate
     - A row with a key of no colon stood in the pending list until the section was built and its configuration ran.
     - ``signoff/pending``, read at each landing. The row came off once ``signoff/cascade.toml`` ran whole.
   * - G3
     - The model's soft limit, fitted to the op-amp's DC transfer, read 7.3 V, so the model's IM3 lay 29 to 35 dB below the transistors' (-124 against -91 dBc at 100 mV, tt).
     - moderate
     - The soft limit is gone. The model lumps its distortion into each op-amp's error voltage, a cubic term fitted from the transistor filter at 100 mV, and into the banks' off-bit keepers, whose law is fitted to a DC sweep of the keeper at each corner. A transistor split showed that the keepers, not the op-amps, make most of the filter's third-order product.
     - ``make model-im3``, which fails when the model lies more than 3 dB from the transistors at 50, 100 or 200 mV at tt: within 2.0 dB at commit a69c3ed (model and extracted op-amp). ``tests/test_model_fit.py`` holds the fits.
   * - C1
     - The fifth-order section's main pole pair has Q 4.03, so the op-amps' phase lag at 3 to 5 MHz lifts its gain near the band edge, which the shared code can't correct: +6.9% of cascade cutoff at slow and 0.71 dB of peaking at 0.75 bias, as planned.
     - serious
     - ``sizing/ladder_banks.py`` fits the fifth-order banks with the op-amp's two-pole gain at tt at 0.80 of the bias in every integrator, and makes every fifth-order bank 5% larger, which centres the cascade's cutoff between slow and fast. It prints the section's gain at 4 MHz at tt, slow and fast and the ideal cascade's figures beside the fitted one's.
     - The sizing script (make sizing), and the cascade rows ``cascade_cutoff`` and ``cascade_peaking`` at tt, slow and fast with 10 seeds in every sign-off run of ``signoff/cascade.toml``. ``make crossing`` runs the cascade's tune, ac and stability benches at every crossing, slow_passives_70c among them. ``signoff run signoff/cascade.toml`` at commit 562638c reads a cutoff of +3.86 to +4.17% at slow and down to -4.37% at fast, and at most 0.46 dB of peaking (extracted op-amps), so the ±5% row is met and the ±3% stretch row is not.
   * - C2
     - The plan put the signed-off op-amp unchanged into the fifth-order section and added gain-margin rows that every seed at fast missed by 3.6 dB or more.
     - serious
     - The op-amp's compensation was reworked first (G1) and checked alone at 7.5, 8.9 and 10 uA, then the fifth-order ladder was fitted to the reworked op-amp's gain.
     - The opamp bench at 7.5 and 8.9 uA (at least 12.0 dB and 52.6 deg at fast, commit 87f5e5a, extracted op-amp), and ``cascade_gain_margin`` over all eight op-amps at tt, slow and fast with 10 seeds.
   * - C3
     - The fifth-order section's noise was under-budgeted: its resistors give 3R of thermal noise and its op-amps 34 nV/rtHz at 0.75 bias, 44 nV/rtHz in all against a budget of 35, 56 nV/rtHz for the cascade.
     - moderate
     - The budget is 45 nV/rtHz for the fifth-order section and 57 nV/rtHz for the cascade, and the fifth-order bias is 0.80 of the third-order section's.
     - The cascade noise bench prints each section's share and the row ``cascade_noise`` holds the total at tt: 55.7 nV/rtHz, 34.7 from the third-order section and 43.6 from the fifth-order section (commit e1981c0, extracted op-amps).
   * - L1
     - The drawn banks add capacitance between the op-amp output and the virtual ground that the estimated wire loads did not hold, and the tuned cutoff fell from +0.12% to -1.34% at tt.
     - moderate
     - The banks' pre-distortion against the replica falls from 1.019 to 1.0043, since the extracted banks now carry their own parasitics.
     - The tune bench in every sign-off run of ``signoff/lpf.toml``, with every bank extracted (function_typical at tt).
   * - L2
     - An off bit of the replica leaves its bus's capacitance to vss on the integrating node, which an off bit of a filter bank does not put between the op-amp output and the virtual ground, so the replica stops tracking the banks away from code 7.
     - moderate
     - The replica's array is drawn without shield lines, its dummy buses stand 2 um from the node's plates, and a small trim on bit 3 evens the steps.
     - The row ``replica_capacitance`` in ``signoff/replica.toml``, at codes 0, 7 and 15 at every corner. Still missed by +0.93% and -0.89% at code 0 at fast and slow, and listed in ``signoff/pending``.
   * - L3
     - The comparator's input, 280 fF that does not follow cap_cmim's corners, sat on the replica node through the whole window.
     - moderate
     - The replica holds the comparator's input at vth until the window ends and then joins it to the node, which keeps the sign of vc - vth.
     - ``replica_capacitance`` reads the node without the comparator during the charge, and the tune bench at every corner and crossing returns the code.
   * - L4
     - A comparator drawn with unequal wiring on its two latch sides shows an offset of -2.9 mV without mismatch.
     - serious
     - Each pair's spines are mirrored about the comparator's axis, with rails on their own side.
     - The row ``comparator_offset`` in ``signoff/comparator.toml``, within 3 mV at every corner with 10 seeds, on the extracted comparator.
   * - L5
     - Magic leaves every rppd body on a floating net of its own, a second copy of the capacitance that the kit's rppd model holds, and with the drawn tuner extracted KLU stopped the search where the replica's switches change.
     - moderate
     - ``layout/merge_fingers.py`` drops the floating bodies from the netlists that the filter benches simulate, and the filter decks use Sparse.
     - ``tests/test_merge_fingers.py``, and every filter bench of both configurations at every corner with the drawn blocks extracted.
   * - L6
     - A top-bit unit of a bank left off its plate line loses an eighth of the top bit with no row of the filter failing at once.
     - moderate
     - Each bank's configuration of kind analog runs LVS on its drawn array.
     - The planted fault ``bank_unit_off_plate_line`` in ``signoff/bank_c13.toml``, caught by LVS.
   * - N1
     - At a quarter of the bias in the narrow mode, R1, Rz and the common-mode sensing zero do not scale, and both loop margins of the op-amps would fall 20 to 25 deg from the 57.5 deg signed off at fast.
     - serious
     - The narrow mode keeps the op-amps' wide bias; a low-power narrow mode is a later step with its own review.
     - Not built yet: the narrow mode, its rows narrow_phase_margin, narrow_cm_phase_margin and narrow_gain_margin and its narrow bench stand in ``signoff/pending`` (narrow_mode).
   * - N2
     - The banks' pre-distortion, fitted for the wide band, over-corrects the narrow response: in the linear model the narrow cutoff would move -2.5% at fast to -5.2% at slow, about -6.9% at fast with the rest of the budget.
     - serious
     - The narrow branches are four unit resistors and a trim segment, fitted with the op-amp's A(s) in the narrow band at tt in ``sizing/ladder_banks.py``.
     - Not built yet: narrow_cutoff and narrow_peaking, and the sizing's narrow fit, stand in ``signoff/pending`` (narrow_mode).
   * - N4
     - At a quarter of the bias the last op-amp's output stage would drive the unscaled port load, raising the narrow IM3 by about 21 dB to about -68 dBc at tt.
     - moderate
     - The op-amps keep their wide bias (N1).
     - Not built yet: narrow_im3 stands in ``signoff/pending`` (narrow_mode).
   * - N5
     - The narrow mode's switches load every virtual ground in the wide mode too, about 0.6 pF each, which moves the wide cascade +0.4% at tt and +0.56% at slow in the linear model.
     - moderate
     - R_on and the switches' capacitance enter the fit of both modes, and both wide configurations are run again.
     - Not built yet: the narrow mode stands in ``signoff/pending`` (narrow_mode); the wide rows of ``signoff/lpf.toml`` and ``signoff/cascade.toml`` hold today without its switches.
   * - N3
     - One merged cascade bench with noise, power, tones and the narrow loop gains in every one of its 33 runs would take about 320 s a run, about 13,300 core-seconds for the cascade's configuration against 7,739, and CI about 44 minutes on 8 cores.
     - serious (budget)
     - Each analysis runs only in the corners and samples that a row reads. In ``signoff/lpf.toml`` the ``tuned`` bench makes one search a sample over its whole window (the power row) and then reads the response, .noise at 1 MHz, the loop gains of the three op-amps and the two tones. In ``signoff/cascade.toml`` the ``cascade_tuned`` bench reads the response and the loop gains of the eight op-amps, and the noise, power and IM3 rows, which run once each, keep short benches. The function rows and the planted faults read the short ``tune`` and ``cascade_tune`` benches.
     - The README's run-time table, with the runs and core-seconds of each bench in a clean-clone run, and the per-sample cost of each filter configuration before and after in the datasheet's Run time section.
   * - N6
     - At fast 3 of 30 seeds land on code 15 next to a code boundary, so a looser tolerance of the search transient can move a code where the run at tt showed none.
     - moderate
     - reltol = 1e-3 is taken only where every code, the done edge and every figure of the configuration's 33 runs stay as at 1e-4. The cascade's decks search at 1e-3. The third-order section's tune bench moved 4 codes of 33 at 1e-3 and keeps 1e-4, as do every power and start-up bench, whose figures come from the search transient itself.
     - The two tolerances' codes and figures for the 33 runs of each configuration, in the datasheet's Run time section.
