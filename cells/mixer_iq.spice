* ----------------------------------------------------------------------------
* mixer_iq.spice  meilo-mixer I/Q downconversion mixer on one RF gate
* ----------------------------------------------------------------------------
.subckt mixer_iq rf lop lon loqp loqn outip outin outqp outqn
+ itrim4 itrim3 itrim2 itrim1 itrim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ igain3 igain2 igain1 igain0 qgain3 qgain2 qgain1 qgain0 iref vdd vss

XI rf lop lon outip outin itrim4 itrim3 itrim2 itrim1 itrim0
+ igain3 igain2 igain1 igain0 vbp vbn vcm vdd vss iq_channel
XQ rf loqp loqn outqp outqn qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ qgain3 qgain2 qgain1 qgain0 vbp vbn vcm vdd vss iq_channel
XBIAS iref vbp rf vbn vcm vdd vss bias

* Estimated wire load (undrawn)
* The rf net runs from R_B to both M1s, so it is taken at twice the single
* channel's 10 fF plus 5 fF for the run between the two cores.
CWRF  rf  vss 25f

.ends mixer_iq
