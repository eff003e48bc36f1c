meilo-mixer lo_buffer bench
* ----------------------------------------------------------------------------
* lo_buffer.sp  LO swing at the switch gates under the running LO
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice

* 0.1 us settling, then 180 LO periods on a T_LO/40 grid
.options interp
.tran 27.7777777778p 0.3u

.control
set num_threads=1
save v(xdut.gp) v(xdut.gn)
run

* Window from 0.1 us to the end
* The figure is the peak of |v(gp) - v(gn)|. Both signed peaks are printed
* beside it, so that an offset between gp and gn shows as their difference.
let first = 3600
let last = 10799
let rows = length(time)
let start = time[first]
let vd = v(xdut.gp)[first,last] - v(xdut.gn)[first,last]
let peak_pos = vecmax(vd)
let peak_neg = -vecmin(vd)
let swing = vecmax(abs(vd))

* The grid must hold the whole window, and the LO must reach both sides
if rows < 10800 or abs(start - 1e-7) > 1e-11 or peak_pos < 0.1 or peak_neg < 0.1
  echo "lo_buffer: window or swing check failed"
  quit 1
end

echo "swing_v = $&swing"
echo "swing_pos_v = $&peak_pos"
echo "swing_neg_v = $&peak_neg"
.endc
.end
