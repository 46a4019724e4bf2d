headroom: drain-source over saturation voltage of int3's unit devices at the three settings, node pair at vref and offset
.include circuits/lpf.spice
.include benches/fixture.inc
.options method=gear reltol=1e-4
.include benches/op.inc
.include build/nodesets/headroom_nodesets.inc

* offset at each setting at which the ratios are reported; 0 takes the largest offset that this
* corner admits there
.param swing_bt=0
.param swing_dect=0
.param swing_wcdma=0
.csparam asked_bt={swing_bt}
.csparam asked_dect={swing_dect}
.csparam asked_wcdma={swing_wcdma}

* int3 on a supply, reference and control of its own, all at zero while the whole filter finds
* the settings; its p sides sit at vref plus the offset and its n sides at vref minus it
.param fixture_on=0
.param fixture_vctrl=0.5
vdd3 vdd3 0 {vdd*fixture_on}
iref3 vdd3 iref3 {5u*fixture_on}
vctl3 vctl3 0 {fixture_vctrl*fixture_on}
rctl3 vctl3 vctrl3 1k
xbias vdd3 0 iref3 vctrl3 vref vcas vbb vbp vbpc vbpc_aux bias
voffset offset 0 0
eupper upper offset vref 0 1
elower lower 0 vref offset 1
x3 vdd3 0 upper lower upper lower upper lower vbp vbpc vcas vbb vcas vbp integ_c3

.csparam search_first=0
* the ratios move little with the control voltage, so 1% of each setting is close enough
.csparam search_tolerance=0.01
.control
set num_threads=1
.endc
.include benches/search.inc
.control
wrdata headroom_swing.dat asked_bt asked_dect asked_wcdma

* from the setting where the search ends up, each operating point of int3 seeded from the
* whole filter at the same control voltage, as in the integ bench
let k = 2
foreach name wcdma dect bt
  let const.ns_goal = const.found[const.k]
  echo "vctrl_{$name}_v = $&const.ns_goal"
.include benches/op_move.inc
  alter vctl dc=const.ns_goal
  op
.include build/nodesets/headroom_seed.inc
  alterparam fixture_on = 1
  alterparam fixture_vctrl = $&const.ns_goal
  reset
  alter vctl dc=const.ns_goal

  * diode stack and second output branch, p and n sides
  save all
  foreach device xpsdp xpcdp xpldp xpsdn xpcdn xpldn xps2p xpc2p xpl2p xps2n xpc2n xpl2n
    save @n.x3.{$device}.nsg13_lv_pmos[vds] @n.x3.{$device}.nsg13_lv_pmos[vdss]
  end
  foreach device xnudp xnbdp xnldp xtddp xnudn xnbdn xnldn xtddn xnu2p xnb2p xnl2p xtr2p xnu2n xnb2n xnl2n xtr2n
    save @n.x3.{$device}.nsg13_lv_nmos[vds] @n.x3.{$device}.nsg13_lv_nmos[vdss]
  end
  dc voffset 0 0.3 0.005
  foreach device xpsdp xpcdp xpldp xpsdn xpcdn xpldn xps2p xpc2p xpl2p xps2n xpc2n xpl2n
    wrdata headroom_{$name}_{$device}.dat @n.x3.{$device}.nsg13_lv_pmos[vds] @n.x3.{$device}.nsg13_lv_pmos[vdss]
  end
  foreach device xnudp xnbdp xnldp xtddp xnudn xnbdn xnldn xtddn xnu2p xnb2p xnl2p xtr2p xnu2n xnb2n xnl2n xtr2n
    wrdata headroom_{$name}_{$device}.dat @n.x3.{$device}.nsg13_lv_nmos[vds] @n.x3.{$device}.nsg13_lv_nmos[vdss]
  end
  let const.k = const.k - 1
end
.endc
.end
