meilo-mixer twotone bench
* ----------------------------------------------------------------------------
* twotone.sp  Two-tone record at 904 and 905 MHz, code 16
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* About -25 dBm a tone at the gate
.param rf_amp1=18.7m rf_amp2=18.7m

* The IM2 of a balanced mixer sits 80 to 100 dB under the tones, so the
* tolerances are tight and the T_LO/80 grid holds the 0.25 us settling and
* the 1 us window in whole steps.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 interp
.tran 13.8888888889p 1.25u 0 13.8888888889p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rf) v(outp) v(outn) i(vdd)
+ @m.xdut.xboost.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xlo.xmlt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmhc.msky130_fd_pr__nfet_01v8[id]
run
wrdata twotone.dat v(rf) v(outp) v(outn)

* Coherent window
let first = 18000
let last = 89999

* Switch share from the blocks that stay schematic
* The core may be extracted, so its devices can't be probed. The pair's
* current is the supply current less the boost, the LO buffer and every
* bias branch, and M1 carries the pair and the boost.
let iboost = mean(@m.xdut.xboost.xmpb.msky130_fd_pr__pfet_01v8_lvt[id][first,last])
let ilo = mean(@m.xdut.xlo.xmlt.msky130_fd_pr__nfet_01v8[id][first,last])
let ibias = mean(@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt[id][first,last])
+ + mean(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id][first,last])
+ + mean(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id][first,last])
+ + mean(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id][first,last])
+ + mean(@m.xdut.xbias.xmhc.msky130_fd_pr__nfet_01v8[id][first,last])
let ipair = -mean(i(vdd)[first,last]) - iboost - ilo - ibias
let share = ipair/(ipair + iboost)
echo "switch_share = $&share"

* M1 replica's and an LO pair device's mismatch draws, to compare headers
let delvto = 1000*@m.xdut.xbias.xm1r.msky130_fd_pr__nfet_01v8[delvto]
echo "m1r_delvto_mv = $&delvto"
let delvto = 1000*@m.xdut.xlo.xmlp.msky130_fd_pr__nfet_01v8[delvto]
echo "mlp_delvto_mv = $&delvto"
.endc
.end
