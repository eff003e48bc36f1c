* ----------------------------------------------------------------------------
* iqfixture.spice  I/Q mixer under test with its sources and loads
* ----------------------------------------------------------------------------
.include $ROOT/cells/boost.spice
.include $ROOT/cells/lo_buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mixer_core.spice
.include $ROOT/cells/gain_load.spice
.include $ROOT/cells/iq_channel.spice
.include $ROOT/cells/mixer_iq.spice

.param icode=16 qcode=16 igain=8 qgain=8 lo_amp=0.33 lo_freq=900e6
.param rf_amp1=0 rf_freq1=904e6 rf_amp2=0 rf_freq2=905e6

XDUT rf lop lon loqp loqn outip outin outqp outqn
+ it4 it3 it2 it1 it0 qt4 qt3 qt2 qt1 qt0
+ ig3 ig2 ig1 ig0 qg3 qg2 qg1 qg0 iref vdd 0 mixer_iq

* Supply
Vdd vdd 0 {vdd}

* Trim codes as static CMOS levels
Vit4 it4 0 {vdd*floor(icode/16)}
Vit3 it3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
Vit2 it2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
Vit1 it1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
Vit0 it0 0 {vdd*(icode-2*floor(icode/2))}
Vqt4 qt4 0 {vdd*floor(qcode/16)}
Vqt3 qt3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
Vqt2 qt2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
Vqt1 qt1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
Vqt0 qt0 0 {vdd*(qcode-2*floor(qcode/2))}

* Gain codes
Vig3 ig3 0 {vdd*floor(igain/8)}
Vig2 ig2 0 {vdd*(floor(igain/4)-2*floor(igain/8))}
Vig1 ig1 0 {vdd*(floor(igain/2)-2*floor(igain/4))}
Vig0 ig0 0 {vdd*(igain-2*floor(igain/2))}
Vqg3 qg3 0 {vdd*floor(qgain/8)}
Vqg2 qg2 0 {vdd*(floor(qgain/4)-2*floor(qgain/8))}
Vqg1 qg1 0 {vdd*(floor(qgain/2)-2*floor(qgain/4))}
Vqg0 qg0 0 {vdd*(qgain-2*floor(qgain/2))}

* Reference sink through an nfet mirror
* The reference comes from its own bench supply so that vdd carries only
* the mixer's current.
Vbench vbench 0 {vdd}
Iref vbench irefd 20u
XMRD irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS iref irefd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOs from 50 ohm each side
* The EMF is 10% above 0.3 V to allow for the coupling divider at the pins.
* The Q LO lags the I LO by 90 degrees: it starts a quarter period later,
* from its mean as the I LO does, and is then the I LO's phase less 90
* degrees. A Q source of phase -90 from t = 0 would start at its peak and
* leave the Q channel's block sessions reading a start-up transient.
Vlop  lopsrc  0 sin(0 {lo_amp} {lo_freq} 0 0 0)
Vlon  lonsrc  0 sin(0 {lo_amp} {lo_freq} 0 0 180)
Vloqp loqpsrc 0 sin(0 {lo_amp} {lo_freq} {0.25/lo_freq} 0 0)
Vloqn loqnsrc 0 sin(0 {lo_amp} {lo_freq} {0.25/lo_freq} 0 180)
Rlop  lopsrc  lop  50
Rlon  lonsrc  lon  50
Rloqp loqpsrc loqp 50
Rloqn loqnsrc loqn 50

* RF tones from 200 ohm, AC-coupled
Vrf1 rfsrc rfmid sin(0 {rf_amp1} {rf_freq1} 0 0 0)
Vrf2 rfmid 0 sin(0 {rf_amp2} {rf_freq2} 0 0 0)
Rrf rfsrc rfs 200
Crf rfs rf 5p

* Next-stage loads
Coutip outip 0 0.5p
Coutin outin 0 0.5p
Coutqp outqp 0 0.5p
Coutqn outqn 0 0.5p
