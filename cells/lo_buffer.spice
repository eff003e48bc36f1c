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
* Two 5 um fingers each, the fewest that ABBA allows. They sit on two
* diffusions of one MLP and one MLN finger on a shared tail, so each device
* has two end drains and gp and gn see the same junction.
XMLP gn ap tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.9 as=1.45 pd=21.16 ps=10.58
XMLN gp an tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=2.9 as=1.45 pd=21.16 ps=10.58

* Loads
* R_D (850 ohm) sets 0.5 V peak differential from the 0.6 mA tail. R_CM
* (170 ohm) carries the whole tail and puts the high level at vdd - 0.1 V.
* The crossing then sits near vdd - 0.35 V, which keeps the tail, and so
* M1, above 0.4 V at ss, 1.62 V and -40 C.
XRCM vdd cm vss sky130_fd_pr__res_high_po w=12 l=5
XRDP cm gp vss sky130_fd_pr__res_high_po w=2 l=4
XRDN cm gn vss sky130_fd_pr__res_high_po w=2 l=4

* Tail
* 0.6 mA at Vdsat near 0.2 V, ten times the replica in bias. One 40 um
* finger, because MLT matches no device here and its mirror partner is in
* bias.
XMLT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends lo_buffer
