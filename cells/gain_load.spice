* ----------------------------------------------------------------------------
* gain_load.spice  4-bit switched resistor array for channel gain trim
* ----------------------------------------------------------------------------
.subckt gain_load outp outn g3 g2 g1 g0 vdd vss

* Bit inverters
* Switch gate k is the inverse of gk, so a high gk turns bit k on at both
* sides. Minimum size, because the code is static.
XMN3 gb3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 gb3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 gb2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 gb2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 gb1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 gb1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN0 gb0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 gb0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Supply-end switches
* The 3 um / 0.15 um finger of trim_load is about 1.1 kOhm on at tt, 1% of
* a unit. Bit k has 2^k fingers a side, so every unit sees the same switch
* and the code stays binary.
XMSP0 sp0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSP1 sp1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMSP2 sp2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
XMSP3 sp3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8
+ ad=3.48 as=4.35 pd=26.32 ps=32.9
XMSN0 sn0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSN1 sn1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
XMSN2 sn2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=13.16 ps=19.74
XMSN3 sn3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8
+ ad=3.48 as=4.35 pd=26.32 ps=32.9

* Gain units
* res_high_po like R_L, so the step is a ratio of one material and holds
* over corners. 106 um by 0.35 um is 106 kOhm, about 0.0077 of the
* channel's output conductance at code 8, so one code is about 0.067 dB at
* DC and 0.06 dB at a 10 MHz output. Every unit is its own instance to keep
* its own mismatch draw. Both sides of a bit must match, because their
* difference is an imbalance that the IIP2 trim has to absorb.
XRUP0_1 sp0 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP1_1 sp1 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP1_2 sp1 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP2_1 sp2 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP2_2 sp2 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP2_3 sp2 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP2_4 sp2 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_1 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_2 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_3 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_4 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_5 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_6 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_7 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUP3_8 sp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN0_1 sn0 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN1_1 sn1 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN1_2 sn1 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN2_1 sn2 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN2_2 sn2 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN2_3 sn2 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN2_4 sn2 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_1 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_2 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_3 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_4 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_5 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_6 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_7 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106
XRUN3_8 sn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=106

.ends gain_load
