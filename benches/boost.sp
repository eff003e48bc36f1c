meilo-mixer boost bench
* ----------------------------------------------------------------------------
* boost.sp  Boost current into the tail under the running LO
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* 0.1 us settling, then 180 LO periods on a T_LO/40 grid
.options interp
.tran 27.7777777778p 0.3u

.control
set num_threads=1
save i(vddb)
run

* The boost's own supply carries nothing but the boost
let first = 3600
let last = 10799
let points = length(time)
let start = time[first]
if points = 10801 and abs(start - 1e-7) < 1e-12
  let iboost = -1000*mean(i(vddb)[first,last])
  echo "iboost_ma = $&iboost"
else
  echo "boost bench: $&points points and a window from $&start s"
end
.endc
.end
