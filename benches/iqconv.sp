meilo-mixer iqconv bench
* ----------------------------------------------------------------------------
* iqconv.sp  Gain and quadrature of both channels from one tone
* ----------------------------------------------------------------------------
.include $ROOT/benches/iqfixture.spice

* About -30 dBm at the gate, IIP2 codes 16, gain codes 8
.param rf_amp1=10.5m

* 0.1 us settling, then one 4 MHz period on a T_LO/40 grid
.options interp
.tran 27.7777777778p 0.35u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rf) v(outip) v(outin) v(outqp) v(outqn) v(xdut.xi.t) v(xdut.xq.t)
+ v(iref)
run
wrdata iqconv.dat v(rf) v(outip) v(outin) v(outqp) v(outqn)

* Window
let first = 3600
let last = 12599

* Headroom
let tmin_i = vecmin(v(xdut.xi.t)[first,last])
let tmin_q = vecmin(v(xdut.xq.t)[first,last])
let vref = mean(v(iref)[first,last])

echo "tail_min_i_v = $&tmin_i"
echo "tail_min_q_v = $&tmin_q"
echo "iref_v = $&vref"
.endc
.end
