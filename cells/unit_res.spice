* Unit resistor
.subckt unit_res a b vss
* rppd 2 um wide for matching, 74.035 um long for 9.60 kohm at tt
xr a b vss rppd w=2u l=74.035u
.ends unit_res
