Model bench, keeper of an off bank bit at one corner
* The script fills in the corner's header and the banks' keeper line.
.include @header@

* Off bit, source and bulk on the virtual ground at vcm, gate at vss
* The keeper line names its nodes as the bank does: the bit's node, its gate and the bank's
* virtual-ground terminal.
.param vcm = {0.3*vdd}
vground bottom 0 dc {vcm}
vnode node0 0 dc {vcm}
vgate gate0 0 dc 0
@keeper@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the node 0.3 V either side of the virtual ground
op
let level = v(bottom)
set ground_level = $&level
let low = level - 0.3
let high = level + 0.3
set low_level = $&low
set high_level = $&high
dc vnode $low_level $high_level 5m
let node = v(node0) - $ground_level
let current = -i(vnode)
wrdata keeper.txt node current
.endc
.end
