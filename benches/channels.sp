channels: ripple and attenuation at the three channel settings
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4
.include benches/op.inc

.csparam search_first=0
.csparam search_tolerance=0.002
.control
set num_threads=1
.endc
.include benches/search.inc
.control
let k = 0
let sign = 1
foreach name bt dect wcdma
  let vsetting = const.found[k]
  echo "vctrl_{$name}_v = $&vsetting"

  * the common-mode current is a parameter, so that it survives the resets that apply the
  * nodesets and every kept point is a solution at the present current (the alters hold it
  * for the operating point before that reset). It runs through zero to the other sign, and
  * back at the next setting, since Newton failed on a step of 4 uA
  let const.ns_goal = vsetting
.include benches/op_move.inc
  if const.sign gt 0
    set currents = ( "2e-6" "0" "-2e-6" )
  else
    set currents = ( "-2e-6" "0" "2e-6" )
  end
  foreach icm $currents
    alterparam icm = $icm
    alter icmp dc=$icm
    alter icmn dc=$icm
    alter vctl dc=vsetting
.include benches/op_keep.inc
    if $icm ne 0
      foreach vload 0.45 0.70
        alter vctl dc=vsetting
        alter vlp dc=$vload
        alter vln dc=$vload
        ac dec 100 10k 20meg
        let gain = db(v(senp)-v(senn))
        wrdata ch_{$name}_{$icm}_{$vload}.dat gain
      end
    end
  end
  let const.sign = -const.sign
  let const.k = const.k + 1
end
.endc
.end
