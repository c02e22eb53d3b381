* Biquad model: DC input range of each mode
.include biquad.cir

* DC input as a fraction of ibias
.param level=0.1
Iin 0 xin dc {level*ib}

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"
let picoamps = 1e12 * leak
echo "leak_pa = $&picoamps"

* bisection bracket and step count, inputs as fractions of ibias
let bottom = 0
let top = 1
let bisections = 10

let k = 1
repeat 5
  set mode = $modes[$&k]
  alterparam m1 = $weight1[$&k]
  alterparam m2 = $weight2[$&k]
  alterparam m3 = $weight3[$&k]
  let demand = $weight1[$&k] + $weight2[$&k]

  * try the top of the bracket, then bisect
  let a = top
  let lo = bottom
  let hi = top
  let stage = 0
  let edge = 0
  while stage < 1 + bisections
    alterparam level = $&a
    reset
    op

    * a point passes with every node inside +-2 n Ut, the servo inside its linear range,
    * every node clear of the rails, and the servo current balancing the input and the leak
    * The balance catches an operating point that ngspice returns without converging.
    let worst = 0
    let margin = vtop
    foreach node n1 n2 n3 ns
      let here = v($node)
      if here < margin
        let margin = here
      end
      if vtop - here < margin
        let margin = vtop - here
      end
    end
    foreach node n1 n2 n3
      let away = abs(v($node) - vmid)
      if away > worst
        let worst = away
      end
    end
    let drive = (gprop * (v(n3) - vmid) + gout * (v(ns) - vmid)) / ilimit
    let balance = (demand * a * ibias + leak - ilimit * tanh(drive)) / (a * ibias)
    let fits = (worst le vlin) * (abs(drive) le 1) * (margin ge 0.1) * (abs(balance) le 1e-3)
    set verdict = $&fits
    destroy all
    let fits = $verdict

    if stage = 0
      if fits = 1
        let edge = 1
        let lo = top
        break
      end
    else
      if fits = 1
        let lo = a
      else
        let hi = a
      end
    end
    let a = (lo + hi) / 2
    let stage = stage + 1
  end

  * the largest input known to fit, and whether it sits on the bracket
  echo "{$mode}_dc_range = $&lo"
  echo "{$mode}_dc_range_edge = $&edge"
  let k = k + 1
end
.endc
.end
