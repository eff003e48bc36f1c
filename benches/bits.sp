meilo-mixer trim bit conductance bench
* ----------------------------------------------------------------------------
* bits.sp  Trim bit conductances and code span of both loads
* ----------------------------------------------------------------------------
.include $ROOT/cells/trim_load.spice

.param code=16 drop=0.52

* Loads wired as in mixer_core
XLP outp t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 vdd 0 trim_load
XLN outn b4 b3 b2 b1 b0 n4 n3 n2 n1 n0 vdd 0 trim_load

* Outputs held at the mixer's DC drop
Vdd vdd 0 {vdd}
Vop outp 0 {vdd-drop}
Von outn 0 {vdd-drop}

* Code
Vt4 t4 0 {vdd*floor(code/16)}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}

* Lone unit at the same drop, for R_u = 4 units
Vunit unit 0 {drop}
XU unit 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=49.87

.control
set num_threads=1
let drop = 0.52
let gp = vector(32)
let gn = vector(32)

* Both loads at every code
let index = 0
while index < 32
  alterparam code = $&index
  reset
  op
  let gp[index] = i(vop)/drop
  let gn[index] = i(von)/drop
  let index = index + 1
end
let ru = -4*drop/i(vunit)

* Bit k against 2^k / R_u, load_p on its 1 bits and load_n on its 0 bits
let worst = 0
let bit = 0
let weight = 1
while bit < 5
  let ratio_p = (gp[weight] - gp[0])*ru/weight
  let ratio_n = (gn[31 - weight] - gn[31])*ru/weight
  echo "weight_p$&bit = $&ratio_p"
  echo "weight_n$&bit = $&ratio_n"
  if abs(ratio_p - 1) > worst
    let worst = abs(ratio_p - 1)
  end
  if abs(ratio_n - 1) > worst
    let worst = abs(ratio_n - 1)
  end
  let bit = bit + 1
  let weight = 2*weight
end

* Imbalance span and step
let imbalance = 200*(gp - gn)/(gp + gn)
let step = imbalance[1,31] - imbalance[0,30]
let span_low = imbalance[0]
let span_high = imbalance[31]
let step_min = vecmin(step)
let step_max = vecmax(step)
let ru_kohm = ru/1000
let bit_error = 100*worst
echo "ru_kohm = $&ru_kohm"
echo "bit_error_pct = $&bit_error"
echo "span_low_pct = $&span_low"
echo "span_high_pct = $&span_high"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
.endc
.end
