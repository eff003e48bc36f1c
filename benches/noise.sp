meilo-mixer noise bench
* ----------------------------------------------------------------------------
* noise.sp  DSB noise figure estimate with the switches frozen
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. The LO
* buffer is left out and the switch gates are held at the buffer's high and
* low levels through its 850 ohm outputs, so all of the tail current flows
* in MSP. White tail noise then reaches the output with the same power as
* under switching, while the signal is converted with 2/pi of the frozen
* gain from each sideband, so NF_DSB = NF_frozen + 10 log10(pi^2 / 8).
* NF_frozen is taken at 904 MHz. The tail's 1/f noise is commutated away
* from the IF in the real mixer, and the load noise meets the same output
* pole as the signal, so the input-referred figure holds at the IF.
* The estimate leaves out switch noise at the LO crossings and LO buffer
* noise, and ngspice's res_xhigh_po body is noiseless (about 5% of the
* load noise is missing).
.include $ROOT/cells/boost.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mixer_core.spice

XCORE rf t gp gn outp outn t4 t3 t2 t1 t0 vdd 0 mixer_core
XBOOST t vbp vdd boost
XBIAS iref vbp rf vbn vcm vdd 0 bias

* Supply and trim code 16
Vdd vdd 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* Reference sink through an nfet mirror
Vbench vbench 0 {vdd}
Iref vbench irefd 20u
XMRD irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS iref irefd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Frozen LO: high and low levels from the buffer's output resistance
Vgp gpsrc 0 {vdd-0.1}
Vgn gnsrc 0 {vdd-0.61}
Rgp gpsrc gp 850
Rgn gnsrc gn 850

* RF source, 200 ohm
* The resistor is noiseless and its 290 K noise is added below, because the
* noise figure refers to a 290 K source at every corner. ngspice's instance
* temp on a resistor gave 317 K of noise for 16.85 C, so it is not used.
Vrf rfsrc 0 dc 0 ac 1
Rrf rfsrc rfs 200 noisy=0
Crf rfs rf 5p

* Next-stage load
Coutp outp 0 0.5p
Coutn outn 0 0.5p

.control
set num_threads=1
noise v(outp,outn) Vrf lin 1 904e6 904e6
setplot noise1
let kt4r = 4*1.380649e-23*290*200
let nf_frozen = 10*log10(1 + inoise_spectrum^2/kt4r)
let nf_dsb = nf_frozen + 10*log10(3.14159265358979^2/8)
echo "nf_frozen_db = $&nf_frozen"
echo "nf_dsb_db = $&nf_dsb"
.endc
.end
