* ----------------------------------------------------------------------------
* gm_stage.spice  Common-source RF transconductor
* ----------------------------------------------------------------------------
.subckt gm_stage rf t vss

* 2 mA at gm/ID near 6 gives gm near 12 mS with Vov about 0.3 V, so the
* square-law IIP2 and IIP3 stay high. L 0.25 um keeps gds low where the tail
* dips at each LO crossing. Ten 5 um fingers match the 5 um replica in bias.
XM1 t rf vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.25 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48

.ends gm_stage
