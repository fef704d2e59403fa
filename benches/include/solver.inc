* Filter bench solver
* KLU factors the filter's 2,200 equations in a third of Sparse's time. ngspice drops trtol
* from 7 to 1 where XSPICE devices are present, which gives the search 45% more time points
* and changed no code or cutoff in 33 runs; xtrtol keeps 7. The noise bench sets xtrtol
* alone, because ngspice's noise analysis refuses KLU.
.options klu xtrtol=7
