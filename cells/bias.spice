* ----------------------------------------------------------------------------
* bias.spice  PMOS mirror bias with replica stacks
* ----------------------------------------------------------------------------
.subckt bias iref vbp rf vbn vcm vdd vss

* Reference diode and filter
* lvt devices because a long pfet_01v8 needs more Vsg than 1.62 V gives at
* ss and -40 C. 8 um / 2 um runs 20 uA at about 0.45 V of overdrive
* (gm/ID near 5), so the mirror ratios hold with low gm and noise. The
* 5 kOhm filter with the mirror gates (about 7 pF) keeps the reference
* sink's noise above 1.4 MHz out of the boost current. It is kept small
* because the LO's start kicks vbp through the boost's gate-drain
* capacitance, and 40 kOhm held that kick for about 0.35 us.
* Every mirror finger is 8 um, MP0's width, so each ratio is a finger count
* and no width edge enters it. Each finger has a diffusion of its own, so
* the junction areas count both sides of every finger.
XMP0 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF iref vbp vss sky130_fd_pr__res_high_po w=0.69 l=10

* M1 gate replica, 200 uA
* M1R is one tenth of M1 under MSR, a switch replica at the on switch's
* current density with its gate at the LO high-level copy, so M1R sees the
* tail voltage of the LO peak. Its gate is the top of the stack. R_B at
* 20 kOhm loads the 200 ohm source by 1% and adds under 0.05 dB of noise.
* MSR keeps the switch's 4 um finger and M1R one of M1's 5 um fingers.
XMP1 top vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10
+ ad=23.2 as=23.2 pd=165.8 ps=165.8
XMSR top hicopy rep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XM1R rep top vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XRB top rf vss sky130_fd_pr__res_high_po w=0.69 l=40

* LO tail replica, 60 uA
* Three times MP0 into a tenth of the LO tail device. MLTR and MHC are one
* 4 um finger each, side by side.
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3
+ ad=6.96 as=6.96 pd=49.74 ps=49.74
XMLTR vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* LO high-level copy
* Ten times R_CM carrying a tenth of the LO tail, so hicopy tracks the
* buffer's high level over resistor corners.
XRHC vdd hicopy vss sky130_fd_pr__res_high_po w=2 l=9.2
XMHC hicopy vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* LO input common mode, 40 uA
* A replica of one LO pair device near its balance density (27 against
* 30 uA/um) over 0.3 V of res_high_po, so the LO tail keeps about 0.3 V of
* Vds. MP3 is twice MP0.
XMP3 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2
+ ad=4.64 as=4.64 pd=33.16 ps=33.16
XMCR vcm vcm scr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XRSR scr vss vss sky130_fd_pr__res_high_po w=0.69 l=15

.ends bias
