Load against tail offset of one pair output, 40 mismatch copies per load bias, input-referred
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1

* shared diode, 1:2 tail, pair, nfet cascodes, pfet loads copied through an nfet copy and a pfet diode
.subckt core vdd vcm ga cn cp dg pg
Ib vdd dg 10.6n
Xd dg dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
Xt1 vs dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
Xt2 vs dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
Xa da ga vs 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
Xb db vcm vs 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
Xca oa cn da 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xcb vcm cn db 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xp pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
Xla la pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
Xlb lb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
Xpa oa cp la vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
Xpb vcm cp lb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
Vo oa vcm 0
.ends

* plain: the nfet copy drives the pfet diode directly and sits at its Vds
.subckt plain vdd vcm ga cn cp
Xc vdd vcm ga cn cp dg pg core
Xn pg dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
.ends

* matched: the copy's drain is held at the diode voltage and its current passed on,
* so that only mismatch is left between load and tail
.subckt matched vdd vcm ga cn cp
Xc vdd vcm ga cn cp dg pg core
Xn nd dg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=8
En nd 0 dg 0 1
Fp pg 0 En -1
.ends

Vdd vdd 0 1.2
Vcm vcm 0 0.6
Vga ga vcm 0
Vcn cn vcm 0.2
Vcp cp 0 0.55
X1 vdd vcm ga cn cp plain
X2 vdd vcm ga cn cp plain
X3 vdd vcm ga cn cp plain
X4 vdd vcm ga cn cp plain
X5 vdd vcm ga cn cp plain
X6 vdd vcm ga cn cp plain
X7 vdd vcm ga cn cp plain
X8 vdd vcm ga cn cp plain
X9 vdd vcm ga cn cp plain
X10 vdd vcm ga cn cp plain
X11 vdd vcm ga cn cp plain
X12 vdd vcm ga cn cp plain
X13 vdd vcm ga cn cp plain
X14 vdd vcm ga cn cp plain
X15 vdd vcm ga cn cp plain
X16 vdd vcm ga cn cp plain
X17 vdd vcm ga cn cp plain
X18 vdd vcm ga cn cp plain
X19 vdd vcm ga cn cp plain
X20 vdd vcm ga cn cp plain
X21 vdd vcm ga cn cp plain
X22 vdd vcm ga cn cp plain
X23 vdd vcm ga cn cp plain
X24 vdd vcm ga cn cp plain
X25 vdd vcm ga cn cp plain
X26 vdd vcm ga cn cp plain
X27 vdd vcm ga cn cp plain
X28 vdd vcm ga cn cp plain
X29 vdd vcm ga cn cp plain
X30 vdd vcm ga cn cp plain
X31 vdd vcm ga cn cp plain
X32 vdd vcm ga cn cp plain
X33 vdd vcm ga cn cp plain
X34 vdd vcm ga cn cp plain
X35 vdd vcm ga cn cp plain
X36 vdd vcm ga cn cp plain
X37 vdd vcm ga cn cp plain
X38 vdd vcm ga cn cp plain
X39 vdd vcm ga cn cp plain
X40 vdd vcm ga cn cp plain
X41 vdd vcm ga cn cp matched
X42 vdd vcm ga cn cp matched
X43 vdd vcm ga cn cp matched
X44 vdd vcm ga cn cp matched
X45 vdd vcm ga cn cp matched
X46 vdd vcm ga cn cp matched
X47 vdd vcm ga cn cp matched
X48 vdd vcm ga cn cp matched
X49 vdd vcm ga cn cp matched
X50 vdd vcm ga cn cp matched
X51 vdd vcm ga cn cp matched
X52 vdd vcm ga cn cp matched
X53 vdd vcm ga cn cp matched
X54 vdd vcm ga cn cp matched
X55 vdd vcm ga cn cp matched
X56 vdd vcm ga cn cp matched
X57 vdd vcm ga cn cp matched
X58 vdd vcm ga cn cp matched
X59 vdd vcm ga cn cp matched
X60 vdd vcm ga cn cp matched
X61 vdd vcm ga cn cp matched
X62 vdd vcm ga cn cp matched
X63 vdd vcm ga cn cp matched
X64 vdd vcm ga cn cp matched
X65 vdd vcm ga cn cp matched
X66 vdd vcm ga cn cp matched
X67 vdd vcm ga cn cp matched
X68 vdd vcm ga cn cp matched
X69 vdd vcm ga cn cp matched
X70 vdd vcm ga cn cp matched
X71 vdd vcm ga cn cp matched
X72 vdd vcm ga cn cp matched
X73 vdd vcm ga cn cp matched
X74 vdd vcm ga cn cp matched
X75 vdd vcm ga cn cp matched
X76 vdd vcm ga cn cp matched
X77 vdd vcm ga cn cp matched
X78 vdd vcm ga cn cp matched
X79 vdd vcm ga cn cp matched
X80 vdd vcm ga cn cp matched

.control
set num_threads=1
let vos = vector(80)
let i0 = vector(80)
foreach t -20 27 85
  option temp=$t
  echo "temp = $t"

  * output current at zero input, then at 1 mV for gm
  alter Vga dc = 0
  op
  let k = 0
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80
    let i0[k] = v.x{$n}.xc.vo#branch
    let k = k + 1
  end
  destroy
  alter Vga dc = 1m
  op
  let k = 0
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80
    let vos[k] = i0[k]/(i0[k] - v.x{$n}.xc.vo#branch)
    let k = k + 1
  end
  destroy

  * statistics per load bias, copies 1 to 40 plain and 41 to 80 matched
  foreach lo 0 40
    let hi = $lo + 39
    let v = vos[$lo,$&hi]
    let i = i0[$lo,$&hi]
    set bias = plain
    if $lo gt 0
      set bias = matched
    end
    let vos_mean = mean(v)
    let vos_sigma = sqrt(mean((v - vos_mean)^2))
    let vos_worst = vecmax(abs(v))
    let ioff_mean = mean(i)*1e9
    let outside = 0
    let k = 0
    while k lt 40
      if abs(v[k]) gt 10
        let outside = outside + 1
      end
      let k = k + 1
    end
    echo "{$bias}_vos_mean_mv = $&vos_mean"
    echo "{$bias}_vos_sigma_mv = $&vos_sigma"
    echo "{$bias}_vos_worst_mv = $&vos_worst"
    echo "{$bias}_samples_outside_10mv = $&outside"
    echo "{$bias}_ioff_mean_na = $&ioff_mean"
  end
end
.endc
.end
