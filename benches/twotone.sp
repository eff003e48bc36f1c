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
save v(rf) v(outp) v(outn)
+ @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xsw.xmsp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcore.xsw.xmsn.msky130_fd_pr__nfet_01v8_lvt[id]
run
wrdata twotone.dat v(rf) v(outp) v(outn)

* Switch share over the window
let first = 18000
let last = 89999
let im1 = @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id][first,last]
let isp = @m.xdut.xcore.xsw.xmsp.msky130_fd_pr__nfet_01v8_lvt[id][first,last]
let isn = @m.xdut.xcore.xsw.xmsn.msky130_fd_pr__nfet_01v8_lvt[id][first,last]
let share = mean(isp + isn)/mean(im1)
echo "switch_share = $&share"

* M1's mismatch draw, to compare headers
let delvto = 1000*@m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[delvto]
echo "m1_delvto_mv = $&delvto"
.endc
.end
