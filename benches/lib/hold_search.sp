* search for the gates' settled level, for a bench that ties each gate through 1e18 H to the
* source vholdp or vholdn and names VCMI and the gates in the variables hold_vcmi, hold_gate_p and
* hold_gate_n
.control
set num_threads=1

* An operating point that falls back to a transient one leaves the gates off their sources and
* reads a false VCMI and gate current, which the whole search then follows. Each of the first two
* points is therefore taken again, with the sources 2 mV higher, until both gates sit on their
* sources, three times at most.
let hold_level = 0.4
let tries = 0
let slip = 1
while slip > 1e-6
  alter vholdp dc = hold_level
  alter vholdn dc = hold_level
  op
  let hold_read = v($hold_vcmi)
  let hold_slip = max(abs(v($hold_gate_p) - v(holdp)), abs(v($hold_gate_n) - v(holdn)))
  set hold_plot = $curplot
  setplot const
  let vcmi = {$hold_plot}.hold_read
  let slip = {$hold_plot}.hold_slip
  destroy {$hold_plot}
  let tries = tries + 1
  let hold_level = hold_level + 2e-3
  if tries > 3
    break
  end
end
echo "hold_vcmi_slip_v = $&slip"

* gate current with the pseudo-resistors at zero drop
let hold_level = vcmi
let tries = 0
let slip = 1
while slip > 1e-6
  alter vholdp dc = hold_level
  alter vholdn dc = hold_level
  op
  let hold_read_p = i(vholdp)
  let hold_read_n = i(vholdn)
  let hold_slip = max(abs(v($hold_gate_p) - v(holdp)), abs(v($hold_gate_n) - v(holdn)))
  set hold_plot = $curplot
  setplot const
  let gate_at_vcmi_p = {$hold_plot}.hold_read_p
  let gate_at_vcmi_n = {$hold_plot}.hold_read_n
  let slip = {$hold_plot}.hold_slip
  destroy {$hold_plot}
  let tries = tries + 1
  let hold_level = hold_level + 2e-3
  if tries > 3
    break
  end
end
echo "hold_gate_slip_v = $&slip"
* a bench may set hold_tolerance (of the gate current) and hold_step (in V) before the search
if $?hold_tolerance = 0
  set hold_tolerance = 1e-3
end
if $?hold_step = 0
  set hold_step = 0.02
end
let tol_p = $hold_tolerance * abs(gate_at_vcmi_p)
let tol_n = $hold_tolerance * abs(gate_at_vcmi_n)

* bracket: step away from vcmi in the direction the current pushes the gate
let step = $hold_step
let lo_p = vcmi
let lo_n = vcmi
let flo_p = gate_at_vcmi_p
let flo_n = gate_at_vcmi_n
let dir_p = 1
let dir_n = 1
if gate_at_vcmi_p < 0
  let dir_p = -1
end
if gate_at_vcmi_n < 0
  let dir_n = -1
end
let hi_p = lo_p + dir_p * step
let hi_n = lo_n + dir_n * step
let open_p = 1
let open_n = 1
let count = 0
while count < 40
  alter vholdp dc = hi_p
  alter vholdn dc = hi_n
  op
  let hold_read_p = i(vholdp)
  let hold_read_n = i(vholdn)
  set hold_plot = $curplot
  setplot const
  let fhi_p = {$hold_plot}.hold_read_p
  let fhi_n = {$hold_plot}.hold_read_n
  destroy {$hold_plot}
  if open_p > 0
    if fhi_p * flo_p < 0
      let open_p = 0
    else
      let lo_p = hi_p
      let flo_p = fhi_p
      let hi_p = hi_p + dir_p * step
    end
  end
  if open_n > 0
    if fhi_n * flo_n < 0
      let open_n = 0
    else
      let lo_n = hi_n
      let flo_n = fhi_n
      let hi_n = hi_n + dir_n * step
    end
  end
  if open_p + open_n = 0
    break
  end
  let count = count + 1
end

* secant on each gate from the two latest points, kept inside the bracket, because the gates
* share the pair's tail and a stale bracket end would stall regula falsi
let vp = lo_p
let vn = lo_n
let fp = flo_p
let fn = flo_n
let vp_next = hi_p
let vn_next = hi_n
let fp_next = fhi_p
let fn_next = fhi_n
* The best point is kept for both gates together, because they share the pair's tail and the
* best reading of one gate at another step's level of the other is not a point that was run.
let best_vp = vp_next
let best_vn = vn_next
let best = max(abs(fp_next) / abs(gate_at_vcmi_p), abs(fn_next) / abs(gate_at_vcmi_n))
let score = max(abs(fp) / abs(gate_at_vcmi_p), abs(fn) / abs(gate_at_vcmi_n))
if score < best
  let best_vp = vp
  let best_vn = vn
  let best = score
end
let reopen_p = 0
let reopen_n = 0
let count = 0
while count < 30
  let dp = fp_next - fp
  let dn = fn_next - fn
  let vp_new = (vp + vp_next) / 2
  let vn_new = (vn + vn_next) / 2
  if abs(dp) > 0
    let vp_new = vp_next - fp_next * (vp_next - vp) / dp
  end
  if abs(dn) > 0
    let vn_new = vn_next - fn_next * (vn_next - vn) / dn
  end
  if (vp_new - lo_p) * (vp_new - hi_p) > 0
    let vp_new = (lo_p + hi_p) / 2
  end
  if (vn_new - lo_n) * (vn_new - hi_n) > 0
    let vn_new = (lo_n + hi_n) / 2
  end
  let vp = vp_next
  let vn = vn_next
  let fp = fp_next
  let fn = fn_next
  let vp_next = vp_new
  let vn_next = vn_new
  alter vholdp dc = vp_next
  alter vholdn dc = vn_next
  op
  let hold_read_p = i(vholdp)
  let hold_read_n = i(vholdn)
  set hold_plot = $curplot
  setplot const
  let fp_next = {$hold_plot}.hold_read_p
  let fn_next = {$hold_plot}.hold_read_n
  destroy {$hold_plot}
  let score = max(abs(fp_next) / abs(gate_at_vcmi_p), abs(fn_next) / abs(gate_at_vcmi_n))
  if score < best
    let best_vp = vp_next
    let best_vn = vn_next
    let best = score
  end
  if fp_next * flo_p > 0
    let lo_p = vp_next
    let flo_p = fp_next
  else
    let hi_p = vp_next
  end
  if fn_next * flo_n > 0
    let lo_n = vn_next
    let flo_n = fn_next
  else
    let hi_n = vn_next
  end
  if abs(fp_next) < tol_p
    if abs(fn_next) < tol_n
      break
    end
  end

  * A bracket goes stale when the other gate moves, because both share the pair's tail, so a
  * bracket that closes with its gate still off is opened again by 5 mV, twice at most. Once both
  * brackets are narrower than 1 uV the readings change only by solver noise, and more steps there
  * sent one cmrr sample to the transient fallback and another to a false state.
  if abs(hi_p - lo_p) < 1e-6
    if abs(fp_next) > tol_p
      if reopen_p < 2
        let lo_p = vp_next
        let flo_p = fp_next
        let hi_p = vp_next + 5e-3 * fp_next / abs(fp_next)
        let reopen_p = reopen_p + 1
      end
    end
  end
  if abs(hi_n - lo_n) < 1e-6
    if abs(fn_next) > tol_n
      if reopen_n < 2
        let lo_n = vn_next
        let flo_n = fn_next
        let hi_n = vn_next + 5e-3 * fn_next / abs(fn_next)
        let reopen_n = reopen_n + 1
      end
    end
  end
  if abs(hi_p - lo_p) < 1e-6
    if abs(hi_n - lo_n) < 1e-6
      break
    end
  end
  let count = count + 1
end
* the best point seen, because near the zero the readings carry solver noise; the evidence is read
* again at that point, which stays the current plot for the bench
let vp = best_vp
let vn = best_vn
alter vholdp dc = vp
alter vholdn dc = vn
op
let fp = i(vholdp)
let fn = i(vholdn)

* evidence: the holding current against the gate current at vcmi
let hold_pct = 100 * max(abs(fp) / abs(gate_at_vcmi_p), abs(fn) / abs(gate_at_vcmi_n))
let hold_p_pa = 1e12 * fp
let hold_n_pa = 1e12 * fn
let gate_at_vcmi_p_pa = 1e12 * gate_at_vcmi_p
let gate_at_vcmi_n_pa = 1e12 * gate_at_vcmi_n
let gate_rise_p_mv = 1e3 * (vp - vcmi)
let gate_rise_n_mv = 1e3 * (vn - vcmi)
echo "gate_at_vcmi_p_pa = $&gate_at_vcmi_p_pa"
echo "gate_at_vcmi_n_pa = $&gate_at_vcmi_n_pa"
echo "hold_p_pa = $&hold_p_pa"
echo "hold_n_pa = $&hold_n_pa"
echo "hold_pct = $&hold_pct"
echo "gate_rise_p_mv = $&gate_rise_p_mv"
echo "gate_rise_n_mv = $&gate_rise_n_mv"
.endc
