meilo-mixer bias bench
* ----------------------------------------------------------------------------
* bias.sp  M1 gate voltage from the bias under a running LO
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* 0.1 us settling, then 180 LO periods on a T_LO/40 grid
.options interp
.tran 27.7777777778p 0.3u

.control
set num_threads=1
save v(rf)
run

* The figure is printed only from a complete window
let first = 3600
let last = 10799
let points = length(time)
let start = time[first]
if points = 10801 and abs(start - 1e-7) < 1e-12
  let gate = mean(v(rf)[first,last])
  echo "gate_v = $&gate"
else
  echo "bias bench: $&points points and a window from $&start s"
end
.endc
.end
