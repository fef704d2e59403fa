* Unit resistor
.subckt unit_res a b vss
* rppd 2 um wide for matching, 77.13 um long for 10.00 kohm at tt
xr a b vss rppd w=2u l=77.13u
.ends unit_res
