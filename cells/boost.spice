* ----------------------------------------------------------------------------
* boost.spice  PMOS current-boost source on the tail
* ----------------------------------------------------------------------------
.subckt boost t vbp vdd

* 60 times MP0 in bias, so 1.2 mA of the 2 mA in M1 bypasses the switches
* and loads. L 2 um and Vov near 0.4 V keep its gm, and so its noise, low.
XMPB t vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=48
+ ad=69.6 as=72.5 pd=493.9 ps=514.5

.ends boost
