* Unit resistor
.subckt unit_res a b vss
* rppd 2 um wide for matching, 61.65 um long for 8.00 kohm at tt
xr a b vss rppd w=2u l=61.65u
.ends unit_res
