* ----------------------------------------------------------------------------
* switch_pair.spice  NMOS single-balanced commutating pair
* ----------------------------------------------------------------------------
.subckt switch_pair outp outn gp gn t vss

* 0.55 mA each at the LO crossing at gm/ID near 13 (17 uA/um), so 0.5 V peak
* differential at the gates commutates fully. Short lvt devices keep Vgs,
* and so the tail's loss of headroom, small.
XMSP outp gp t vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
XMSN outn gn t vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends switch_pair
