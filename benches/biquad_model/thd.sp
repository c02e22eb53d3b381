* Biquad model: THD per mode in its passband, and the input for 1 % THD
.include biquad.cir

* input amplitude as a fraction of ibias, input frequency
.param amp=0.2 fin=500

* cosine input, so the floating state C1 V1 + C3 V3 gets no mean
Iin 0 xin dc 0 sin(0 {amp*ib} {fin} 0 0 90)

* start every node at the operating point that the leaks set
.param start1={vcm} start2={vcm} start3={vcm} starts={vcm}
.ic v(n1)={start1} v(n2)={start2} v(n3)={start3} v(ns)={starts}

.control
set num_threads=1
echo "f0_hz = $&f0hz"
echo "q = $&qset"

* read the operating point without input, which the transients start from
* The leaks hold V3 off VCM (4.8 mV at 1 kHz), and a start at VCM would leave the servo's
* answer to that shift in the window.
op
set rest1 = $&v(n1)
set rest2 = $&v(n2)
set rest3 = $&v(n3)
set rests = $&v(ns)
destroy all
alterparam start1 = $rest1
alterparam start2 = $rest2
alterparam start3 = $rest3
alterparam starts = $rests

* passband points, each a mode and a fraction of f0
set names = ( lp_0.1 br_0.1 bp_1 hp_10 ap_0.1 ap_1 ap_10 )
set pointmode = ( 1 4 3 2 5 5 5 )
set pointratio = ( 0.1 0.1 1 10 0.1 1 10 )

* bisection bracket and step count, amplitudes as fractions of ibias
let bottom = 0.01
let top = 1
let bisections = 7

let p = 1
repeat 7
  set name = $names[$&p]
  set m = $pointmode[$&p]
  alterparam m1 = $weight1[$m]
  alterparam m2 = $weight2[$m]
  alterparam m3 = $weight3[$m]
  let freq = $pointratio[$&p] * f0hz
  let period = 1 / freq
  alterparam fin = $&freq

  * settle for 3 Q / f0 in whole periods, then keep at least two periods and at least 1 / f0
  * The window of 1 / f0 keeps the decaying ring at f0 off the harmonics of a 10 f0 input.
  let settle = period * ceil(3 * qset * freq / f0hz)
  if settle < 2 * period
    let settle = 2 * period
  end

  * settle at least 30 / f0 at and below f0, where the servo's own transient still shows
  * 30 periods are three time constants of the servo's pair of poles at the chosen point.
  if freq < 1.01 * f0hz
    if settle < 30 / f0hz
      let settle = period * ceil(30 * freq / f0hz)
    end
  end
  let window = ceil(freq / f0hz)
  if window < 2
    let window = 2
  end
  let stop = settle + window * period

  * step 1/400 of a period, or 1/200 above f0, where the waveform is nearly a sine
  let tstep = period / 400
  if freq > f0hz
    let tstep = period / 200
  end

  * evaluate 0.2 ibias, then the top and bottom of the bracket, then bisect
  let a = 0.2
  let lo = bottom
  let hi = top
  let stage = 0
  let edge = 0
  while stage < 3 + bisections
    alterparam amp = $&a
    reset
    tran $&tstep $&stop $&settle $&tstep uic

    * take the window on a uniform grid and sum ten harmonics
    linearize i(vout)
    let last = length(time) - 2
    let y = i(vout)[0,$&last]
    let t = time[0,$&last]
    let w = 2 * pi * freq
    let power = 0
    let h = 1
    repeat 10
      let ca = 2 * mean(y * cos(h * w * t))
      let sa = 2 * mean(y * sin(h * w * t))
      if h = 1
        let fundamental = ca^2 + sa^2
      else
        let power = power + ca^2 + sa^2
      end
      let h = h + 1
    end
    let thd = 100 * sqrt(power / fundamental)
    set reading = $&thd
    destroy all
    let thd = $reading

    if stage = 0
      echo "{$name}_thd_pct = $&thd"
      let a = hi
    else
      if stage = 1
        if thd < 1
          let edge = 1
          let lo = hi
          break
        end
        let a = lo
      else
        if stage = 2
          if thd > 1
            let edge = -1
            break
          end
        else
          if thd > 1
            let hi = a
          else
            let lo = a
          end
        end
        let a = sqrt(lo * hi)
      end
    end
    let stage = stage + 1
  end

  * the largest amplitude known to stay within 1 %, and whether it sits on the bracket
  echo "{$name}_thd1_input = $&lo"
  echo "{$name}_thd1_edge = $&edge"
  let p = p + 1
end
.endc
.end
