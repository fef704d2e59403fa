* Filter bench solver
* ngspice drops trtol from 7 to 1 where XSPICE devices are present, which gives the search
* 45% more time points and changed no code or cutoff in 33 runs; xtrtol keeps 7.
* KLU factored the filter's equations in a third of Sparse's time while only the op-amp
* was drawn. With the drawn replica and comparator extracted as well, KLU stopped the
* search with "timestep too small" where the replica's sample and hold switches change
* (tt at 1 ns, slow at 272 ns, fast at 294 ns), and Sparse runs those decks through.
.options xtrtol=7
