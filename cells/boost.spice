* ----------------------------------------------------------------------------
* boost.spice  PMOS current-boost source on the tail
* ----------------------------------------------------------------------------
.subckt boost t vbp vdd

* 45 times MP0 in bias, so 0.9 mA of the 2 mA in M1 bypasses the switches
* and loads. L 2 um and Vov near 0.4 V keep its gm, and so its noise, low.
* The pair carries the other 1.1 mA, because its current sets how fast it
* commutates. With 0.8 mA in the pair, a 4 mV threshold difference between
* the I and Q transconductors put 0.85 degrees between the I/Q outputs.
* Eight 45 um fingers on one row between dummies. Its mirror partner MP0
* is in bias, so nothing here needs more, and each extracted finger is a
* device in every run. The outer regions are sources.
XMPB t vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=2 nf=8
+ ad=52.2 as=65.25 pd=362.32 ps=452.9

.ends boost
