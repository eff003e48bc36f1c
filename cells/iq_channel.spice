* ----------------------------------------------------------------------------
* iq_channel.spice  One I/Q mixer channel with its gain load
* ----------------------------------------------------------------------------
.subckt iq_channel rf lop lon outp outn trim4 trim3 trim2 trim1 trim0
+ gain3 gain2 gain1 gain0 vbp vbn vcm vdd vss

XCORE rf t gp gn outp outn trim4 trim3 trim2 trim1 trim0 vdd vss mixer_core
XBOOST t vbp vdd boost
XLO lop lon gp gn vbn vcm vdd vss lo_buffer
XGAIN outp outn gain3 gain2 gain1 gain0 vdd vss gain_load

* Estimated wire loads (undrawn)
CWGP  gp  vss 15f
CWGN  gn  vss 15f
CWT   t   vss 20f
* The last is the boost's wire to the core, apart from the core's own.

.ends iq_channel
