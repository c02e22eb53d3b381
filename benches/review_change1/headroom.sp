Pair and nfet cascode under an output held at VCM, output conductance over gm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wd=8 ld=8

* one pair side to the measured output, the other side to VCM, ideal tail and loads
.subckt side vcm ga cn out vs
Xa da ga vs 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xb db vcm vs 0 sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld}
Xca out cn da 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
Xcb vcm cn db 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends

Vcm vcm 0 0.6
Vcn cn vcm 0
Vga ga vcm dc 0 ac 1
Vog og vcm dc 0
Voo oo vcm dc 0 ac 1
Xg vcm ga cn og vsg side
Xo vcm vcm cn oo vso side
Itg vsg 0 2n
Ito vso 0 2n

.control
set num_threads=1
let offs = vector(16)*0.04 - 0.2
let pct = vector(16)
foreach vc 0.6 0.75
  alter Vcm dc = $vc
  foreach t -20 27 85
    option temp=$t
    foreach is 0.66n 1.5n 10n
      alter Itg dc = 2*$is
      alter Ito dc = 2*$is

      * sweep the cascode gate above VCM
      let k = 0
      while k lt 16
        let off = offs[k]
        alter Vcn dc = $&off
        ac lin 1 1 1
        let pct[k] = abs(real(i(Voo)))/abs(real(i(Vog)))*100
        destroy
        let k = k + 1
      end
      let best = vecmin(pct)
      let at_fixed = pct[10]
      let kbest = 0
      let k = 0
      while k lt 16
        if pct[k] = best
          let kbest = k
        end
        let k = k + 1
      end
      let best_off = offs[kbest]

      * room for pair and cascode at the best gate voltage
      alter Vcn dc = $&best_off
      op
      let room_mv = ($vc - v(vsg))*1000
      let room_ut = ($vc - v(vsg))/(8.617e-5*($t + 273.15))
      echo "case = vcm $vc temp $t side $is room_mv $&room_mv room_ut $&room_ut best_vcn_minus_vcm $&best_off g_out_over_gm_pct_best $&best g_out_over_gm_pct_at_0p2 $&at_fixed"
      destroy
    end
  end
end
.endc
.end
