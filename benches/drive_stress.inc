* Largest gate-to-channel voltage of the gp2 drive and of the devices that
* face nw_c: a pfet's gate against the higher of its two terminals, an
* nfet's against the lower. The deck sets dut to the hierarchy that holds the
* core and the driver, and may set stress_from and stress_to to take a window
* of a transient.
let s_vio = v(vddio)
let s_mask = 0 * s_vio + 1
if $?stress_from
  let s_mask = (time ge $stress_from) and (time lt $stress_to)
end
let s_com = v({$dut}.com)
let s_well = v({$dut}.nw_c)
let s_vok = v({$dut}.vok)
let s_zero = 0 * s_vio
let s_hold = v({$dut}.xbbm.hold_g)
let s_hold1 = v({$dut}.xbbm.hold_s)
let s_cont = v({$dut}.xbbm.cont)

* HOLD GATE
let s_hgup = ((s_vio + s_hold + abs(s_vio - s_hold)) / 2 - s_cont) * s_mask
let s_hgdown = (s_cont - (s_hold + s_hold1 - abs(s_hold - s_hold1)) / 2) * s_mask
let drive_stress_v = max(vecmax(s_hgup), vecmax(s_hgdown))

* P1 AND P2 OF NW_C
let s_p1g = v({$dut}.xwell.p1g_c)
let s_p1 = ((s_vio + s_well + abs(s_vio - s_well)) / 2 - s_p1g) * s_mask
let s_p2 = ((s_com + s_well + abs(s_com - s_well)) / 2 - s_vio) * s_mask
let drive_stress_v = max(drive_stress_v, max(vecmax(s_p1), vecmax(s_p2)))

* GP2 LINES
foreach side a b
  let s_gp2 = v({$dut}.gp2_$side)
  let s_top = (s_well + s_gp2 + abs(s_well - s_gp2)) / 2
  let s_low = (s_gp2 + s_zero - abs(s_gp2 - s_zero)) / 2
  let s_sense = v({$dut}.xbbm.xsgp2{$side}.s)
  let s_switch = ((s_com + s_gp2 + abs(s_com - s_gp2)) / 2 - s_well) * s_mask
  let s_up = (s_top - v({$dut}.xbbm.pu2_$side)) * s_mask
  let s_down = (v({$dut}.xbbm.gp{$side}_pre) - s_low) * s_mask
  let s_keep = (s_top - s_hold) * s_mask
  let s_keeper = (s_top - s_vok) * s_mask
  let s_pass = (s_vio - (s_gp2 + s_sense - abs(s_gp2 - s_sense)) / 2) * s_mask
  let s_kick = v({$dut}.xbbm.xp2f{$side}.kick)
  let s_top2 = v({$dut}.xbbm.xp2f{$side}.top)
  let s_en = ((s_well + s_top2 + abs(s_well - s_top2)) / 2 - s_hold) * s_mask
  let s_assist = ((s_top2 + s_gp2 + abs(s_top2 - s_gp2)) / 2 - s_kick) * s_mask
  let s_clamp = ((s_kick + s_gp2 + abs(s_kick - s_gp2)) / 2 - s_gp2) * s_mask
  let s_worst = max(max(max(vecmax(s_switch), vecmax(s_up)), max(vecmax(s_down), vecmax(s_keep))), vecmax(s_pass))
  let s_worst = max(s_worst, max(max(vecmax(s_en), vecmax(s_assist)), max(vecmax(s_clamp), vecmax(s_keeper))))
  let drive_stress_v = max(drive_stress_v, s_worst)
end
