* MOS capacitor density of one nfet_01v8_lvt 10/10 um unit
* The runner includes one corner's section of the kit ahead of this deck.

.param vcm=0.7 w=10 l=10
.csparam area={w*l}

* gate on the servo capacitor's node, source, drain and body on ground
Vg g 0 dc {vcm} ac 1
Xc 0 g 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}

.control
set num_threads=1
set temps = ( -20 27 85 )
set tnames = ( tm20 t27 t85 )
set gates = ( 0.6 0.7 0.8 )
set gnames = ( g600 g700 g800 )
echo "unit_um2 = $&area"

let t = 1
repeat 3
  set temp = $temps[$&t]
  set tname = $tnames[$&t]
  option temp=$temp
  let v = 1
  repeat 3
    set gate = $gates[$&v]
    set gname = $gnames[$&v]
    alter Vg dc = $gate

    * read the gate leak at DC, then the capacitance from the gate current at 1 kHz
    op
    let leak = -i(Vg)
    echo "leak_{$tname}_{$gname}_a = $&leak"
    ac lin 1 1k 1k
    let density = 1e15 * abs(imag(i(Vg))) / (2 * pi * 1e3 * area)
    echo "density_{$tname}_{$gname}_ff_um2 = $&density"
    destroy all
    let v = v + 1
  end
  let t = t + 1
end
.endc
.end
