* ----------------------------------------------------------------------------
* trim_load.spice  RC load with 5-bit switched IIP2 trim array
* ----------------------------------------------------------------------------
.subckt trim_load out d4 d3 d2 d1 d0 db4 db3 db2 db1 db0 vdd vss

* Load resistor and pole capacitor
* 1.0 kOhm with 5.4 pF, the 0.5 pF load and wiring puts the pole near
* 27 MHz. 39 um2 of res_high_po keeps its mismatch near 0.3%. R_L is two
* series halves, drawn on a cross-quad with the other load's halves. Each
* half has a head of its own (about 80 ohm), so the halves are 4.85 um
* long where one resistor was 11 um.
XRL1 vdd mid vss sky130_fd_pr__res_high_po w=4 l=4.85
XRL2 mid out vss sky130_fd_pr__res_high_po w=4 l=4.85
XCL out vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* Bit inverters
* Switch gate k is the inverse of dk, so a high dk turns bit k on. db goes
* out as well, so the partner load can be driven by the complement.
* Minimum size, because the code is static.
XMN4 db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Supply-end switches
* Unit 3 um / 0.15 um is about 1.2 kOhm on at tt and below 2 kOhm at ss,
* 1.62 V and -40 C, under 1% of a 294 kOhm unit. Bit k has 2^k fingers.
XMS0 s0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS1 s1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMS2 s2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
XMS3 s3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8
+ ad=3.48 as=4.35 pd=26.32 ps=32.9
XMS4 s4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16
+ ad=6.96 as=7.83 pd=52.64 ps=59.22

* Trim units
* R_u = 296 R_L (294.8 kOhm), so codes 0 to 31 span -9.9% to +9.9%
* imbalance in 0.64% steps. Every unit is its own instance to keep its own
* mismatch draw.
XRU0_1 s0 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU1_1 s1 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU1_2 s1 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU2_1 s2 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU2_2 s2 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU2_3 s2 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU2_4 s2 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_1 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_2 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_3 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_4 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_5 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_6 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_7 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU3_8 s3 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_1 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_2 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_3 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_4 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_5 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_6 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_7 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_8 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_9 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_10 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_11 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_12 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_13 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_14 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_15 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
XRU4_16 s4 out vss sky130_fd_pr__res_xhigh_po w=0.35 l=40

.ends trim_load
