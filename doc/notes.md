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
| Op-amp 2's differential loop margin inside the filter is 39.7 deg at slow_cold and 9.7 deg at fast_slow_passives (stability bench, make crossing). | Its loop crosses 0 dB at 520 to 770 MHz at cold with slow passives, three to four times higher than the other two op-amps'. | Open, with the op-amp's compensation, and listed in the pending list. |
| The common-mode loop margin of op-amp 3 is 44.2 deg at slow_fast_passives. | Not analysed yet. | Open, with the op-amp's compensation, and listed in the pending list. |

## Banks and ladder

| Failure | Cause | Fix |
|---|---|---|
| The operating point failed with gmin and source stepping. | An off bit's node was held only by leakage. | A weak, long PMOS keeper on each bit, on while the switch is off, holds the node at the virtual-ground level. |
| The filter's DC gain read -66.7 dB. | The operating point found the state with every op-amp output at vdd. | The op-amp's start-up clamp (above). |
| Switches of 8 um for each unit capacitor gave R_on C of 0.169 ns at ss, -40 C, 1.08 V. | cap_cmim at wcs adds 9% and R_on was above the DC estimate. | 10 um for each unit, 0.132 ns. |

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
| A cut bit 3 in one C2 bank at fast moved the cutoff from +0.59% to +0.43% and met every row. | gate_errors was only printed, and a goal cannot read it. | A row of the project's own, gate_levels, holds tune.gate_errors at 0 at every corner. The planted fault c2_bit_cut prints 2 at fast and fails it. |
| A supply ramp with the input common mode at the supply did not reach the latched state. | The op-amp's clamp lifts the first stage, so op-amp 1's outputs stayed at 0.68 V at tt. | The startup_latched bench sets the latched state by initial conditions and holds the input at the supply for 1 us. |
| The startup bench printed gate_errors = 10 at slow_cold_cm_high, every set bit low at the operating point after the search. | The operating point after the search failed gmin and source stepping and fell back to a transient operating point, which left the code lines low. The search itself held code 2, and the tune bench there reads 0. | Open. The operating point after the search needs a start from the state at the end of the search. |
