* Filter bench port load and receiver loads

* output load
rload outp outn 10k
cload_p outp 0 1p
cload_n outn 0 1p

* code and done loads of a pad-free receiver
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cdone done 0 10f

* delayed copy of done, which ends the search transient
* It passes 95% of the supply 60 ns after done, once the code lines and every bank gate
* have settled. The controlled source keeps it off the done pin.
edone_copy done_copy 0 done 0 1
rdone_delay done_copy done_delay 10k $ 20 ns with the 2 pF below
cdone_delay done_delay 0 2p
