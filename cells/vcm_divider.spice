* Common-mode reference divider
.subckt vcm_divider vcm vdd vss

* Upper leg, three units
* Five units give 0.40 of vdd with 40 kohm in all, so the divider draws 30 uA and
* leaves 9.6 kohm at vcm, which only gates of the common-mode loops load.
xupper1 vdd upper1 vss unit_res $ unit 1 of 3 above vcm
xupper2 upper1 upper2 vss unit_res $ unit 2 of 3 above vcm
xupper3 upper2 vcm vss unit_res $ unit 3 of 3 above vcm

* Lower leg, two units
xlower1 vcm lower1 vss unit_res $ unit 1 of 2 below vcm
xlower2 lower1 vss vss unit_res $ unit 2 of 2 below vcm

* Bypass
* Place the corner at 8 MHz to keep the 24 MHz clock of the tuning loop and the
* comparator's kickback off the common-mode references.
xbypass vcm vss cap_cmim w=36.5u l=36.5u $ 2.0 pF, with 9.6 kohm a corner at 8 MHz
.ends vcm_divider
