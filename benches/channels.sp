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
foreach name bt dect wcdma
  let vsetting = const.found[k]
  echo "vctrl_{$name}_v = $&vsetting"

  * the kept operating point moved to the setting and then to each sign of the common-mode
  * current, and each load case's operating point starts from it. From the point at +2 uA
  * Newton failed at -2 uA under mismatch and at ss_cold, and the transient fallback followed
  let const.ns_goal = vsetting
.include benches/op_move.inc
  foreach icm 2e-6 -2e-6
    alter vctl dc=vsetting
    alter icmp dc=$icm
    alter icmn dc=$icm
.include benches/op_keep.inc
    foreach vload 0.45 0.70
      alter vctl dc=vsetting
      alter icmp dc=$icm
      alter icmn dc=$icm
      alter vlp dc=$vload
      alter vln dc=$vload
      ac dec 100 10k 20meg
      let gain = db(v(senp)-v(senn))
      wrdata ch_{$name}_{$icm}_{$vload}.dat gain
    end
  end
  let const.k = const.k + 1
end
.endc
.end
