meilo-mixer supply bench
* ----------------------------------------------------------------------------
* supply.sp  Supply current with the LO running and no RF
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* The operating point is taken from a transient, because a failed one would
* fall back silently. The average runs over 90 whole LO periods after 100 ns.
.options interp
.tran 27.7777777778p 200n

.control
set num_threads=1
save i(vdd) i(vddl) i(vddb) v(iref)
run
let first = 3600
let last = 7199
let idd = -1000*(mean(i(vdd)[first,last]) + mean(i(vddl)[first,last]) + mean(i(vddb)[first,last]))
let vref = mean(v(iref)[first,last])
echo "idd_ma = $&idd"
echo "iref_v = $&vref"
.endc
.end
