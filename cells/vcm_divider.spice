* Common-mode reference divider
.subckt vcm_divider vcm vdd vss

* Upper leg, seven units
* Ten units give 0.30 of vdd with 96 kohm in all, so the divider draws 12.5 uA and
* leaves 20.2 kohm at vcm, which only gates of the common-mode loops load.
* 0.30 rather than 0.40 keeps 50 mV on the PMOS tails at ss, -40 C, 1.08 V with the
* input common mode 50 mV high.
* rppd 1 um wide, a quarter of the unit resistor's area for the same 9.6 kohm; only the
* ratio of this divider matters, and it needs no match to the ladder
xupper1 vdd upper1 vss rppd w=1u l=36.965u $ unit 1 of 7 above vcm
xupper2 upper1 upper2 vss rppd w=1u l=36.965u $ unit 2 of 7 above vcm
xupper3 upper2 upper3 vss rppd w=1u l=36.965u $ unit 3 of 7 above vcm
xupper4 upper3 upper4 vss rppd w=1u l=36.965u $ unit 4 of 7 above vcm
xupper5 upper4 upper5 vss rppd w=1u l=36.965u $ unit 5 of 7 above vcm
xupper6 upper5 upper6 vss rppd w=1u l=36.965u $ unit 6 of 7 above vcm
xupper7 upper6 vcm vss rppd w=1u l=36.965u $ unit 7 of 7 above vcm

* Lower leg, three units
xlower1 vcm lower1 vss rppd w=1u l=36.965u $ unit 1 of 3 below vcm
xlower2 lower1 lower2 vss rppd w=1u l=36.965u $ unit 2 of 3 below vcm
xlower3 lower2 vss vss rppd w=1u l=36.965u $ unit 3 of 3 below vcm

* Bypass
* The corner sits at 4.7 MHz, which keeps the 24 MHz clock of the tuning loop and the
* comparator's kickback off the common-mode references.
xbypass vcm vss cap_cmim w=33.315u l=33.315u $ 1.67 pF, with 20.2 kohm a corner at 4.7 MHz
.ends vcm_divider
