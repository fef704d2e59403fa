# Self-tuned 4 MHz elliptic low-pass filter: datasheet

The filter is a fully differential third-order elliptic active-RC section on IHP SG13G2, with 0.1 dB of passband ripple, a transmission zero near 8.4 MHz and a -3 dB cutoff of 4 MHz. It simulates a doubly terminated LC ladder with three leapfrog integrators (the CMMB elliptic filter paper, Section 2). Every integrator capacitor and both C2 coupling capacitors are 4-bit binary cap_cmim banks, C = C0 + n dC, with dC at 3.25% and C0 at 0.772 of the value at code 7. A tuning loop sets the code from an RC replica and the 24 MHz reference clock after each start.

Every figure on this page comes from the schematic, with the kit's junction areas and estimated wire loads, and names the bench, corner and commit that made it. No figure comes from an extracted layout or from a model yet.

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

After power-up, hold rst_n low until the supply and ibias are settled, then release it. The held code is 0 while rst_n is low, which puts the cutoff near 5.2 MHz at typical. A rising edge of start, sampled by clk, begins a search. Each of the four bits takes 12 reference periods: 2 to discharge the replica capacitor, 8 to charge it through the replica resistor from vref, 1 to compare the replica voltage with a fixed fraction of vref, and 1 to update the trial code. done rises 48 periods (2.0 us) after start, and the held code on code<3:0> then drives every bank. The code stays until the next start or reset.

The comparator decides whether the replica's RC is below the target t/RC near 1 at the end of the 333 ns window. The replica's fixed capacitance is C0 - dC/2, less the comparator's input, so that the search rounds to the nearest code. The filter banks are 0.9% larger than the replica's copy, which centres the tuned cutoff at typical against the op-amps' gain at 4 MHz and the parasitics.

## Performance

RESULTS_TABLE

## Tuning over corners and crossings

CROSSINGS_TABLE

![Tuned response at three corners](plots/response_corners.png)

The plot is made by `make plots` (tune bench at tt, slow and fast, no mismatch, schematic), which also writes it.

## Current budget

| Block | Current at tt |
|---|---|
| Three op-amps | 2.52 mA (0.84 mA each, opamp bench at tt) |
| Bias mirror and vcm divider | 0.08 mA |
| Tuning loop, analog part | 0.03 mA |
| Whole filter, tuning loop running | see the power row above |

The SAR logic's switching power is not seen in co-simulation and is not included.

## Special cases

| Case | Behaviour |
|---|---|
| start while a search runs | ignored until done |
| done does not rise | every bench fails after 60 reference periods |
| an unknown code bit | the logic outputs drive it at vdd/2, and every bench fails |
| a bank gate that disagrees with the held code | the bench prints the count as gate_errors, analyses with the levels the banks really see, and a sign-off goal requires 0 |
