* ----------------------------------------------------------------------------
* fixture.spice  Mixer under test with its sources and loads
* ----------------------------------------------------------------------------
.include $ROOT/cells/boost.spice
.include $ROOT/cells/lo_buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mixer_core.spice
.include $ROOT/cells/mixer.spice

.param code=16 lo_amp=0.33 lo_freq=900e6
.param rf_amp1=0 rf_freq1=904e6 rf_amp2=0 rf_freq2=905e6

XDUT rf lop lon outp outn t4 t3 t2 t1 t0 iref vdd vddl vddb 0 mixer

* Supplies
* The loads and the boost run from sources of their own at the same level,
* so i(vddl) is the switching pair's current and i(vddb) the boost's.
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd}
Vddb vddb 0 {vdd}

* Trim code as static CMOS levels
Vt4 t4 0 {vdd*floor(code/16)}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}

* Reference sink through an nfet mirror
* The reference comes from its own bench supply so that vdd carries only
* the mixer's current.
Vbench vbench 0 {vdd}
Iref vbench irefd 20u
XMRD irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS iref irefd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* LO from 50 ohm each side
* The EMF is 10% above 0.3 V to allow for the coupling divider at the pins.
Vlop lopsrc 0 sin(0 {lo_amp} {lo_freq} 0 0 0)
Vlon lonsrc 0 sin(0 {lo_amp} {lo_freq} 0 0 180)
Rlop lopsrc lop 50
Rlon lonsrc lon 50

* RF tones from 200 ohm, AC-coupled
* 5 pF, about what an on-chip coupling capacitor would be. With R_B it
* sets the gate bias's 0.1 us recovery from the kick that the LO's start
* gives it through M1's gate-drain capacitance.
Vrf1 rfsrc rfmid sin(0 {rf_amp1} {rf_freq1} 0 0 0)
Vrf2 rfmid 0 sin(0 {rf_amp2} {rf_freq2} 0 0 0)
Rrf rfsrc rfs 200
Crf rfs rf 5p

* Next-stage load
Coutp outp 0 0.5p
Coutn outn 0 0.5p
