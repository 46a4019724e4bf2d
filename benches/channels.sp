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
  alter vctl dc=vsetting

  * both signs of the common-mode current, both ends of the load window
  * each from a fresh circuit: at ff_cold the transient fallback of one of these operating
  * points failed after the search and seven other load cases had run in the same circuit
  foreach icm 2e-6 -2e-6
    foreach vload 0.45 0.70
      reset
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
  alter icmp dc=2e-6
  alter icmn dc=2e-6
  alter vlp dc=0.55
  alter vln dc=0.55
  let const.k = const.k + 1
end
.endc
.end
