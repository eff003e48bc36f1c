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
* 1.62 V and -40 C, so each bit's switch stays under 1% of its resistors.
* Bit k is 2^k unit widths, drawn as fingers of at most 12 um, because
* every extracted finger costs a device in every run and the switch's
* share is too small for finger matching to move a bit's weight.
XMS0 s0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS1 s1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2 s2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS3 s3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2
+ ad=3.48 as=6.96 pd=24.58 ps=49.16
XMS4 s4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4
+ ad=6.96 as=10.44 pd=49.16 ps=73.74

* Trim units
* Unit R_u / 4 = 73.7 kOhm at w = 1.41 um, for R_u = 296 R_L, so codes
* 0 to 31 span -9.9% to +9.9% imbalance in 0.64% steps. The kit's width
* of 1.41 um gives five times the effective width of a 0.35 um unit.
* Bits 4 and 3 are units in parallel, bit 2 one unit, and bits 1 and 0
* units in series, so 13 units give weights of 16, 8, 4, 2 and 1. Every
* unit is its own instance to keep its own mismatch draw.
XRU4_1 s4 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU4_2 s4 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU4_3 s4 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU4_4 s4 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU3_1 s3 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU3_2 s3 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU2_1 s2 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU1_1 s1 j1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU1_2 j1 out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU0_1 s0 j0a vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU0_2 j0a j0b vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU0_3 j0b j0c vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87
XRU0_4 j0c out vss sky130_fd_pr__res_xhigh_po w=1.41 l=49.87

.ends trim_load
