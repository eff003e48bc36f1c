* ----------------------------------------------------------------------------
* lo_buffer.spice  Resistively loaded differential LO buffer
* ----------------------------------------------------------------------------
.subckt lo_buffer lop lon gp gn vbn vcm vdd vss

* Input coupling and bias
* 0.5 pF into 10 kOhm corners at 32 MHz, well below the 900 MHz LO.
XCIP ap lop sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCIN an lon sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRBP vcm ap vss sky130_fd_pr__res_high_po w=0.69 l=20
XRBN vcm an vss sky130_fd_pr__res_high_po w=0.69 l=20

* Differential pair
* gm R_D near 2.5 at 0.3 mA each, so 0.6 V peak differential from the LO
* source limits the output. gp is the drain driven by lon, in phase with lop.
XMLP gn ap tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLN gp an tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* Loads
* R_D (850 ohm) sets 0.5 V peak differential from the 0.6 mA tail. R_CM
* (170 ohm) carries the whole tail and puts the high level at vdd - 0.1 V.
* The crossing then sits near vdd - 0.35 V, which keeps the tail, and so
* M1, above 0.4 V at ss, 1.62 V and -40 C.
XRCM vdd cm vss sky130_fd_pr__res_high_po w=12 l=5
XRDP cm gp vss sky130_fd_pr__res_high_po w=2 l=4
XRDN cm gn vss sky130_fd_pr__res_high_po w=2 l=4

* Tail
* 0.6 mA at Vdsat near 0.2 V, ten times the replica in bias.
XMLT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends lo_buffer
