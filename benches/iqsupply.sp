meilo-mixer iqsupply bench
* ----------------------------------------------------------------------------
* iqsupply.sp  I/Q mixer supply current with both LOs and no RF
* ----------------------------------------------------------------------------
.include $ROOT/benches/iqfixture.spice

* The operating point is taken from a transient, because a failed one would
* fall back silently. The average runs over 90 whole LO periods after 100 ns.
.options interp
.tran 27.7777777778p 200n

.control
set num_threads=1
save i(vdd) v(iref)
run
let first = 3600
let last = 7199
let idd = -1000*mean(i(vdd)[first,last])
let vref = mean(v(iref)[first,last])
echo "idd_ma = $&idd"
echo "iref_v = $&vref"
.endc
.end
