* ----------------------------------------------------------------------------
* mixer.spice  meilo-mixer I-channel downconversion mixer
* ----------------------------------------------------------------------------
.subckt mixer rf lop lon outp outn trim4 trim3 trim2 trim1 trim0 iref vdd vddl vddb vss

* The loads and the boost have supply pins of their own, so that a bench
* can read the switching pair's share from its sources. Both are joined
* to vdd in use.
XCORE rf t gp gn outp outn trim4 trim3 trim2 trim1 trim0 vddl vss mixer_core
XBOOST t vbp vddb boost
XLO lop lon gp gn vbn vcm vdd vss lo_buffer
XBIAS iref vbp rf vbn vcm vdd vss bias

* Estimated wire loads (undrawn)
CWGP  gp  vss 15f
CWGN  gn  vss 15f
CWRF  rf  vss 10f
CWT   t   vss 20f
* The last is the boost's wire to the core, apart from the core's own.

.ends mixer
