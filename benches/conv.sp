meilo-mixer conv bench
* ----------------------------------------------------------------------------
* conv.sp  Conversion gain, tail headroom and switch share
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* About -30 dBm at the gate, code 16
.param rf_amp1=10.5m

* 0.1 us settling, then one 4 MHz period on a T_LO/40 grid
.options interp
.tran 27.7777777778p 0.35u

.control
set num_threads=1
save v(rf) v(outp) v(outn) v(xdut.t) v(iref) i(vddl) i(vddb)
run

* Coherent window
let first = 3600
let last = 12599
let tw = time[first,last]
let vd = v(outp)[first,last] - v(outn)[first,last]
let vg = v(rf)[first,last]
let pi2 = 2*3.14159265358979

* Single-bin DFT, 4 MHz out and 904 MHz in
let dre = 2*mean(vd*cos(pi2*4e6*tw))
let dim = 2*mean(vd*sin(pi2*4e6*tw))
let gre = 2*mean(vg*cos(pi2*904e6*tw))
let gim = 2*mean(vg*sin(pi2*904e6*tw))
let aout = sqrt(dre^2 + dim^2)
let ain = sqrt(gre^2 + gim^2)
let gain = 20*log10(aout/ain)
let pin = 10*log10(ain^2/100/1e-3)

* Headroom
let tail = v(xdut.t)[first,last]
let tmin = vecmin(tail)

* Switch share from the load and boost supplies
* Every block may be extracted, so no device is probed. The loads carry
* the pair's current and M1 carries the pair and the boost.
let iboost = -mean(i(vddb)[first,last])
let ipair = -mean(i(vddl)[first,last])
let share = ipair/(ipair + iboost)
let cm = mean(v(outp)[first,last] + v(outn)[first,last])/2
let vref = mean(v(iref)[first,last])

echo "gain_db = $&gain"
echo "pin_dbm = $&pin"
echo "tail_min_v = $&tmin"
echo "switch_share = $&share"
echo "out_cm_v = $&cm"
echo "iref_v = $&vref"
.endc
.end
