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
save v(rf) v(outp) v(outn) i(vddl) i(vddb)
run
wrdata twotone.dat v(rf) v(outp) v(outn)

* Coherent window
let first = 18000
let last = 89999

* Switch share from the load and boost supplies
* Every block may be extracted, so no device is probed. The loads carry
* the pair's current and M1 carries the pair and the boost.
let iboost = -mean(i(vddb)[first,last])
let ipair = -mean(i(vddl)[first,last])
let share = ipair/(ipair + iboost)
echo "switch_share = $&share"

* Mismatch draws of the iref mirror, to compare headers
let delvto = 1000*@m.xmrs.msky130_fd_pr__nfet_01v8[delvto]
echo "mrs_delvto_mv = $&delvto"
let delvto = 1000*@m.xmrd.msky130_fd_pr__nfet_01v8[delvto]
echo "mrd_delvto_mv = $&delvto"
.endc
.end
