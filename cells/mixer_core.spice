* ----------------------------------------------------------------------------
* mixer_core.spice  Transconductor, switching pair and trimmed loads
* ----------------------------------------------------------------------------
.include gm_stage.spice
.include switch_pair.spice
.include trim_load.spice

.subckt mixer_core rf t gp gn outp outn trim4 trim3 trim2 trim1 trim0 vdd vss

XGM rf t vss gm_stage
XSW outp outn gp gn t vss switch_pair

* Trimmed loads
* load_p turns on a unit for each 1 bit, load_n for each 0 bit, from
* load_p's inverted bits, so the total trim conductance is constant.
XLP outp trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0
+ vdd vss trim_load
XLN outn trimb4 trimb3 trimb2 trimb1 trimb0 nc4 nc3 nc2 nc1 nc0
+ vdd vss trim_load

.ends mixer_core
