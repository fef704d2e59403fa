* Tuning loop
.subckt tuner vref clk rst_n start code0 code1 code2 code3 done ib vdd vss

* Analog core
* The replica holds the comparator's input at vth while it discharges and integrates, and
* joins it to the node when both end, so the comparator's input is no part of the
* integrating capacitance. Sharing charge with an input at vth keeps the sign of vc - vth.
xreplica vref vc sense vth gate0 gate1 gate2 gate3 dis_gate integrate_gate vdd vss replica
xthreshold vref vth vss threshold
xcomparator sense vth latch_gate decision ib vdd vss comparator

* Replica probe point
* A zero-valued source where the tune bench injects a test current to read the replica
* node's capacitance. It carries no function.
iprobe_replica vss vc dc 0

* Inputs to the search logic
* Sample at half supply with 10 ps edges, well inside a reference period
aclock [clk rst_n start decision] [clk_d rst_n_d start_d decision_d] sar_input
.model sar_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Search logic in co-simulation
* Model tune_sar_logic is defined by each deck, where the build path is resolved.
* d_cosim can run only once in an ngspice run. A deck runs its search with sar_cosim = 1,
* then sets sar_cosim = 0 and resets for the analyses that follow. The logic outputs are then
* parked as the logic holds them after a search, and the series sources below carry the held
* code. dis and done stay high there: with dis parked low the replica node and its bit nodes
* floated, and the operating point at ss, -40 C, 1.08 V failed gmin and source stepping.
.if (sar_cosim == 1)
asearch [clk_d rst_n_d start_d decision_d]
+ [trial3_d trial2_d trial1_d trial0_d code3_d code2_d code1_d code0_d dis_d integrate_d latch_d done_d]
+ tune_sar_logic
.else
apark_trial3 trial3_d parked_low
apark_trial2 trial2_d parked_low
apark_trial1 trial1_d parked_low
apark_trial0 trial0_d parked_low
apark_code3 code3_d parked_low
apark_code2 code2_d parked_low
apark_code1 code1_d parked_low
apark_code0 code0_d parked_low
apark_dis dis_d parked_high
apark_integrate integrate_d parked_low
apark_latch latch_d parked_low
apark_done done_d parked_high
.endif
.model parked_low d_pulldown
.model parked_high d_pullup

* Outputs of the search logic
* An unknown bit leaves at half supply, so no bench can take it for a code
adrive [trial3_d trial2_d trial1_d trial0_d code3_d code2_d code1_d code0_d dis_d integrate_d latch_d done_d]
+ [trial3_a trial2_a trial1_a trial0_a code3_a code2_a code1_a code0_a dis_a integrate_a latch_a done_a]
+ sar_output
.model sar_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Code overrides for later analyses
* Each holds 0 V during the search; a deck alters it after the transient, when d_cosim reads 0
vtrial0 trial0 trial0_a 0
vtrial1 trial1 trial1_a 0
vtrial2 trial2 trial2_a 0
vtrial3 trial3 trial3_a 0
vhold0 hold0 code0_a 0
vhold1 hold1 code1_a 0
vhold2 hold2 code2_a 0
vhold3 hold3 code3_a 0

* Discharge override for the replica's capacitance reading
* dis rests high after a search; a deck lowers it by taking this source to -vdd.
vdis dis dis_a 0

* Replica switch drivers
* OR with dis turns every bit on while the node is cleared, so a bit switched off holds no charge
xgate0 gate0 trial0 dis vdd vss sg13g2_or2_1
xgate1 gate1 trial1 dis vdd vss sg13g2_or2_1
xgate2 gate2 trial2 dis vdd vss sg13g2_or2_1
xgate3 gate3 trial3 dis vdd vss sg13g2_or2_1
xdis dis_gate dis vdd vss sg13g2_buf_1
xintegrate integrate_gate integrate_a vdd vss sg13g2_buf_1
xlatch latch_gate latch_a vdd vss sg13g2_buf_1

* Output drivers
* buf_4 on the code lines, which reach every bank switch of the filter
xcode0 code0 hold0 vdd vss sg13g2_buf_4
xcode1 code1 hold1 vdd vss sg13g2_buf_4
xcode2 code2 hold2 vdd vss sg13g2_buf_4
xcode3 code3 hold3 vdd vss sg13g2_buf_4
xdone done done_a vdd vss sg13g2_buf_2

* Wire estimates
cwire_clk clk vss 20f
cwire_latch latch_gate vss 10f
cwire_dis dis_gate vss 10f
cwire_integrate integrate_gate vss 10f
cwire_code0 code0 vss 50f
cwire_code1 code1 vss 50f
cwire_code2 code2 vss 50f
cwire_code3 code3 vss 50f
.ends tuner
