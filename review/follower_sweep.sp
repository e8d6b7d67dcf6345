follower swept across the x swing, loop closed at z
.include cells/bomvey.spice

Vdd vdd 0 {vdd}

* bench surroundings
Vrefy refy_source 0 0.45
Rrefy refy_source vrefy 100
Vmid mid_source 0 {vdd/2}
Rmid mid_source vmid 100
Ibias vdd ibias 1u
Ribias vdd ibias 10meg
Vrange range_source 0 {vdd}
Rrange range_source range_h 1k
Vrange_m range_m_source 0 0
Rrange_m range_m_source range_m 1k
Ven en_source 0 {vdd}
Ren en_source en 1k

Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xcore vdd vdd 0 y y x z z vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network
Cz z 0 2p

* x is stacked on the ideal mid-rail source, so the sweep runs in offsets from vdd/2
Voffset x_drive mid_source dc 0
Vamm_x x_drive x 0

.control
set num_threads=1
save v(x) v(z) @m.xcore.xfollower.xm16.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xfollower.xm17.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xfollower.xmnt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xfollower.xmpt.msky130_fd_pr__pfet_01v8[id]

dc voffset -0.45 0.45 0.005
let i16_ua = 1e6*abs(@m.xcore.xfollower.xm16.msky130_fd_pr__pfet_01v8_lvt[id])
let i17_ua = 1e6*abs(@m.xcore.xfollower.xm17.msky130_fd_pr__nfet_01v8_lvt[id])
let z_minus_x_mv = 1000*(v(z)-v(x))
let tail_n_ua = 1e6*abs(@m.xcore.xfollower.xmnt.msky130_fd_pr__nfet_01v8[id])
let tail_p_ua = 1e6*abs(@m.xcore.xfollower.xmpt.msky130_fd_pr__pfet_01v8[id])

* currents and tracking at set points
meas dc i16_ua_x_minus_450mv find i16_ua at=-0.45
meas dc i16_ua_x_minus_320mv find i16_ua at=-0.32
meas dc i16_ua_x_minus_160mv find i16_ua at=-0.16
meas dc i16_ua_x_mid find i16_ua at=0
meas dc i16_ua_x_plus_160mv find i16_ua at=0.16
meas dc i16_ua_x_plus_320mv find i16_ua at=0.32
meas dc i16_ua_x_plus_450mv find i16_ua at=0.45
meas dc i17_ua_x_minus_450mv find i17_ua at=-0.45
meas dc i17_ua_x_minus_320mv find i17_ua at=-0.32
meas dc i17_ua_x_minus_160mv find i17_ua at=-0.16
meas dc i17_ua_x_mid find i17_ua at=0
meas dc i17_ua_x_plus_160mv find i17_ua at=0.16
meas dc i17_ua_x_plus_320mv find i17_ua at=0.32
meas dc i17_ua_x_plus_450mv find i17_ua at=0.45
meas dc z_minus_x_mv_x_minus_450mv find z_minus_x_mv at=-0.45
meas dc z_minus_x_mv_x_minus_320mv find z_minus_x_mv at=-0.32
meas dc z_minus_x_mv_x_minus_160mv find z_minus_x_mv at=-0.16
meas dc z_minus_x_mv_x_mid find z_minus_x_mv at=0
meas dc z_minus_x_mv_x_plus_160mv find z_minus_x_mv at=0.16
meas dc z_minus_x_mv_x_plus_320mv find z_minus_x_mv at=0.32
meas dc z_minus_x_mv_x_plus_450mv find z_minus_x_mv at=0.45
meas dc tail_n_ua_x_minus_450mv find tail_n_ua at=-0.45
meas dc tail_n_ua_x_minus_320mv find tail_n_ua at=-0.32
meas dc tail_n_ua_x_minus_160mv find tail_n_ua at=-0.16
meas dc tail_n_ua_x_mid find tail_n_ua at=0
meas dc tail_n_ua_x_plus_160mv find tail_n_ua at=0.16
meas dc tail_n_ua_x_plus_320mv find tail_n_ua at=0.32
meas dc tail_n_ua_x_plus_450mv find tail_n_ua at=0.45
meas dc tail_p_ua_x_minus_450mv find tail_p_ua at=-0.45
meas dc tail_p_ua_x_minus_320mv find tail_p_ua at=-0.32
meas dc tail_p_ua_x_minus_160mv find tail_p_ua at=-0.16
meas dc tail_p_ua_x_mid find tail_p_ua at=0
meas dc tail_p_ua_x_plus_160mv find tail_p_ua at=0.16
meas dc tail_p_ua_x_plus_320mv find tail_p_ua at=0.32
meas dc tail_p_ua_x_plus_450mv find tail_p_ua at=0.45

* output devices never off
let i16_min = vecmin(i16_ua)
let i17_min = vecmin(i17_ua)
echo "i16_min_ua = $&i16_min"
echo "i17_min_ua = $&i17_min"
* the window is widened by 0.1 mV so that rounding of the sweep keeps both end points
meas dc tracking_max_mv max z_minus_x_mv from=-0.3201 to=0.3201
meas dc tracking_min_mv min z_minus_x_mv from=-0.3201 to=0.3201

* pair alive while its tail holds half its value at mid-rail
meas dc x_mid_v find v(x) at=0
let tail_n_half = tail_n_ua_x_mid/2
let tail_p_half = tail_p_ua_x_mid/2

* a pair alive at the sweep end is reported at that end, because a search with no crossing fails
if tail_n_ua[0] ge tail_n_half
  let n_alive_from = -0.45
else
  meas dc n_pair_edge_offset_v when tail_n_ua=tail_n_half rise=1
  let n_alive_from = n_pair_edge_offset_v
end
let last = length(tail_p_ua)-1
if tail_p_ua[last] ge tail_p_half
  let p_alive_to = 0.45
else
  meas dc p_pair_edge_offset_v when tail_p_ua=tail_p_half fall=1
  let p_alive_to = p_pair_edge_offset_v
end
let n_alive_from_mv = 1000*n_alive_from
let p_alive_to_mv = 1000*p_alive_to
let n_alive_from_v = x_mid_v+n_alive_from
let p_alive_to_v = x_mid_v+p_alive_to
let overlap_mv = 1000*(p_alive_to-n_alive_from)
echo "n_pair_alive_from_mv = $&n_alive_from_mv"
echo "p_pair_alive_to_mv = $&p_alive_to_mv"
echo "n_pair_alive_from_v = $&n_alive_from_v"
echo "p_pair_alive_to_v = $&p_alive_to_v"
echo "pair_overlap_mv = $&overlap_mv"
.endc
.end
