headroom of the conveyor at rest and at the 80 % peaks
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

* mixer held at a dc current
Imixer vrefy y dc 0
Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

* core alone for the output resistance at x
Vrx_refy rx_refy_source 0 0.45
Rrx_refy rx_refy_source rx_vrefy 100
Vrx_mid rx_mid_source 0 {vdd/2}
Rrx_mid rx_mid_source rx_vmid 100
Irx_bias vdd rx_ibias 1u
Rrx_bias vdd rx_ibias 10meg
Vrx_range rx_range_source 0 {vdd}
Rrx_range rx_range_source rx_range_h 1k
Vrx_range_m rx_range_m_source 0 0
Rrx_range_m rx_range_m_source rx_range_m 1k
Vrx_en rx_en_source 0 {vdd}
Rrx_en rx_en_source rx_en 1k
Rrx_mixer rx_y rx_vrefy 10k
Crx_mixer rx_y rx_vrefy 1p
Vrx_x rx_x 0 dc {vdd/2} ac 1
Xrx vdd vdd 0 rx_y rx_y rx_x rx_z rx_z rx_vrefy rx_vmid rx_ibias rx_range_h rx_range_m rx_en rx_rtap_m rx_ctap_m rx_rtap_l rx_ctap_l core
Crx_z rx_z 0 2p
Crx_rtap_m rx_rtap_m 0 1f
Crx_ctap_m rx_ctap_m 0 1f
Crx_rtap_l rx_rtap_l 0 1f
Crx_ctap_l rx_ctap_l 0 1f

* 7/8 um devices at zero body bias for the kit thresholds
Vnref nref 0 0.1
XMNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMNLREF nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
Vpref vdd pref 0.1
XMPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMPLREF pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

.control
set num_threads=1

* range H at rest
op
let ysink_vds = v(xdut.xcore.xycg.sink_a)
let ysink_vdsat = @m.xdut.xcore.xycg.xms1.msky130_fd_pr__nfet_01v8[vdsat]
let ycas_vds = v(y)-v(xdut.xcore.xycg.sink_a)
let ycas_vdsat = @m.xdut.xcore.xycg.xmsc1.msky130_fd_pr__nfet_01v8[vdsat]
let ysink_margin = v(y)-ysink_vdsat-ycas_vdsat
let ysink_device_margin = ysink_vds-ysink_vdsat
let ycas_device_margin = ycas_vds-ycas_vdsat
echo "y_v = $&v(y)"
echo "ysink_vds_v = $&ysink_vds"
echo "ysink_vdsat_v = $&ysink_vdsat"
echo "ysink_cascode_vds_v = $&ycas_vds"
echo "ysink_cascode_vdsat_v = $&ycas_vdsat"
echo "ysink_margin_v = $&ysink_margin"
echo "ysink_device_margin_v = $&ysink_device_margin"
echo "ysink_cascode_margin_v = $&ycas_device_margin"

let fold_a_margin = v(xdut.xcore.xycg.fold_a)-@m.xdut.xcore.xycg.xmy3.msky130_fd_pr__nfet_01v8[vdsat]
let fold_b_margin = v(xdut.xcore.xycg.fold_b)-@m.xdut.xcore.xycg.xmy4.msky130_fd_pr__nfet_01v8[vdsat]
echo "fold_a_v = $&v(xdut.xcore.xycg.fold_a)"
echo "fold_a_sink_margin_v = $&fold_a_margin"
echo "fold_b_sink_margin_v = $&fold_b_margin"

let vth_m1 = @m.xdut.xcore.xycg.xm1a.msky130_fd_pr__nfet_01v8[vth]
let vth_m6 = abs(@m.xdut.xcore.xxmirror.xm6a1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_m7c = abs(@m.xdut.xcore.xxmirror.xm7ca.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_xsink = @m.xdut.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[vth]
let vth_ypair = abs(@m.xdut.xcore.xycg.xmy1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_mn1 = @m.xdut.xcore.xfollower.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_mp1 = abs(@m.xdut.xcore.xfollower.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_m16 = abs(@m.xdut.xcore.xfollower.xm16.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_m17 = @m.xdut.xcore.xfollower.xm17.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_nref = @m.xmnref.msky130_fd_pr__nfet_01v8[vth]
let vth_nlref = @m.xmnlref.msky130_fd_pr__nfet_01v8_lvt[vth]
let vth_pref = abs(@m.xmpref.msky130_fd_pr__pfet_01v8[vth])
let vth_plref = abs(@m.xmplref.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "vth_m1_v = $&vth_m1"
echo "vth_m6_v = $&vth_m6"
echo "vth_m7_cascode_v = $&vth_m7c"
echo "vth_x_sink_v = $&vth_xsink"
echo "vth_y_pair_v = $&vth_ypair"
echo "vth_mn1_v = $&vth_mn1"
echo "vth_mp1_v = $&vth_mp1"
echo "vth_m16_v = $&vth_m16"
echo "vth_m17_v = $&vth_m17"
echo "vth_nfet_01v8_ref_v = $&vth_nref"
echo "vth_nfet_01v8_lvt_ref_v = $&vth_nlref"
echo "vth_pfet_01v8_ref_v = $&vth_pref"
echo "vth_pfet_01v8_lvt_ref_v = $&vth_plref"

ac lin 1 1k 1k
let r_x_h = 1e-6/abs(i(vrx_x))
echo "r_x_h_mohm = $&r_x_h"

* range H at the peaks
alter imixer dc = -4u
op
let m1_current = @m.xdut.xcore.xycg.xm1a.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1b.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1c.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1d.msky130_fd_pr__nfet_01v8[id]
let m1_current_ua = 1e6*m1_current
let g1 = v(xdut.xcore.xycg.g1)
let g1_limit = v(xdut.xcore.xycg.top_b)-abs(@m.xdut.xcore.xycg.xmy10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let g1_margin = g1_limit-g1
let vds1 = v(xdut.xcore.drain)-v(y)
let vdsat1 = @m.xdut.xcore.xycg.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let vds1_margin = vds1-vdsat1
let vsg6 = v(vdd)-v(xdut.xcore.drain)
echo "h_peak_m1_current_ua = $&m1_current_ua"
echo "h_peak_g1_v = $&g1"
echo "h_peak_g1_limit_v = $&g1_limit"
echo "h_peak_g1_margin_v = $&g1_margin"
echo "h_peak_vds1_v = $&vds1"
echo "h_peak_vdsat1_v = $&vdsat1"
echo "h_peak_vds1_margin_v = $&vds1_margin"
echo "h_peak_vsg6_v = $&vsg6"
foreach unit a
  let vsd6 = v(vdd)-v(xdut.xcore.xxmirror.top6_{$unit})
  let vsd6c = v(xdut.xcore.xxmirror.top6_{$unit})-v(xdut.xcore.drain)
  let m6_margin = vsd6-abs(@m.xdut.xcore.xxmirror.xm6{$unit}1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m6c_margin = vsd6c-abs(@m.xdut.xcore.xxmirror.xm6c{$unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "h_peak_m6_{$unit}_margin_v = $&m6_margin"
  echo "h_peak_m6_cascode_{$unit}_margin_v = $&m6c_margin"
end

let x_top = v(x)
let x_top_mv = 1000*(v(x)-v(vmid))
let vsd7 = v(vdd)-v(xdut.xcore.xxmirror.top_a)
let vsdsat7 = abs(@m.xdut.xcore.xxmirror.xm7a1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsd7c = v(xdut.xcore.xxmirror.top_a)-v(x)
let vsdsat7c = abs(@m.xdut.xcore.xxmirror.xm7ca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let x_top_margin = v(vdd)-v(x)-vsdsat7-vsdsat7c
let m7_margin = vsd7-vsdsat7
let m7c_margin = vsd7c-vsdsat7c
let z_top = v(z)
let z_top_margin = v(vdd)-v(z)-abs(@m.xdut.xcore.xfollower.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let z_minus_x_top_mv = 1000*(v(z)-v(x))
echo "h_x_top_v = $&x_top"
echo "h_x_top_offset_mv = $&x_top_mv"
echo "h_x_top_vsd7_v = $&vsd7"
echo "h_x_top_vsdsat7_v = $&vsdsat7"
echo "h_x_top_vsd7_cascode_v = $&vsd7c"
echo "h_x_top_vsdsat7_cascode_v = $&vsdsat7c"
echo "h_x_top_margin_v = $&x_top_margin"
echo "h_x_top_m7_margin_v = $&m7_margin"
echo "h_x_top_m7_cascode_margin_v = $&m7c_margin"
echo "h_z_top_v = $&z_top"
echo "h_z_top_margin_v = $&z_top_margin"
echo "h_z_minus_x_top_mv = $&z_minus_x_top_mv"

alter imixer dc = 4u
op
let x_bottom = v(x)
let x_bottom_mv = 1000*(v(x)-v(vmid))
let vds_xsink = v(xdut.xcore.xxmirror.sink_a)
let vdsat_xsink = @m.xdut.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xcas = v(x)-v(xdut.xcore.xxmirror.sink_a)
let vdsat_xcas = @m.xdut.xcore.xxmirror.xmxc1.msky130_fd_pr__nfet_01v8[vdsat]
let x_bottom_margin = v(x)-vdsat_xsink-vdsat_xcas
let xsink_margin = vds_xsink-vdsat_xsink
let xcas_margin = vds_xcas-vdsat_xcas
let z_bottom = v(z)
let z_bottom_margin = v(z)-@m.xdut.xcore.xfollower.xm17.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let z_minus_x_bottom_mv = 1000*(v(z)-v(x))
echo "h_x_bottom_v = $&x_bottom"
echo "h_x_bottom_offset_mv = $&x_bottom_mv"
echo "h_x_bottom_vds_sink_v = $&vds_xsink"
echo "h_x_bottom_vdsat_sink_v = $&vdsat_xsink"
echo "h_x_bottom_vds_cascode_v = $&vds_xcas"
echo "h_x_bottom_vdsat_cascode_v = $&vdsat_xcas"
echo "h_x_bottom_margin_v = $&x_bottom_margin"
echo "h_x_bottom_sink_margin_v = $&xsink_margin"
echo "h_x_bottom_cascode_margin_v = $&xcas_margin"
echo "h_z_bottom_v = $&z_bottom"
echo "h_z_bottom_margin_v = $&z_bottom_margin"
echo "h_z_minus_x_bottom_mv = $&z_minus_x_bottom_mv"

* range L at rest
alter vrange dc = 0
alter vrx_range dc = 0
alter imixer dc = 0
op
let ysink_margin = v(y)-@m.xdut.xcore.xycg.xms2.msky130_fd_pr__nfet_01v8[vdsat]-@m.xdut.xcore.xycg.xmsc2.msky130_fd_pr__nfet_01v8[vdsat]
let ysink_device_margin = v(xdut.xcore.xycg.sink_b)-@m.xdut.xcore.xycg.xms2.msky130_fd_pr__nfet_01v8[vdsat]
echo "l_ysink_margin_v = $&ysink_margin"
echo "l_ysink_device_margin_v = $&ysink_device_margin"

let vov_r1 = @m.xdut.xcore.xrange.xmrl1.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.xdut.xcore.xrange.xmrl1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_r2 = abs(@m.xdut.xcore.xrange.xmrl2.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xcore.xrange.xmrl2.msky130_fd_pr__pfet_01v8_lvt[vth])
let r_on_r = 1/(@m.xdut.xcore.xrange.xmrl1.msky130_fd_pr__nfet_01v8_lvt[gds]+@m.xdut.xcore.xrange.xmrl2.msky130_fd_pr__pfet_01v8_lvt[gds])
let vov_c1 = @m.xdut.xcore.xrange.xmcl1.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.xdut.xcore.xrange.xmcl1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_c2 = abs(@m.xdut.xcore.xrange.xmcl2.msky130_fd_pr__pfet_01v8_lvt[vgs])-abs(@m.xdut.xcore.xrange.xmcl2.msky130_fd_pr__pfet_01v8_lvt[vth])
let r_on_c = 1/(@m.xdut.xcore.xrange.xmcl1.msky130_fd_pr__nfet_01v8_lvt[gds]+@m.xdut.xcore.xrange.xmcl2.msky130_fd_pr__pfet_01v8_lvt[gds])
echo "switch_r_nfet_overdrive_v = $&vov_r1"
echo "switch_r_pfet_overdrive_v = $&vov_r2"
echo "switch_r_on_ohm = $&r_on_r"
echo "switch_c_nfet_overdrive_v = $&vov_c1"
echo "switch_c_pfet_overdrive_v = $&vov_c2"
echo "switch_c_on_ohm = $&r_on_c"

ac lin 1 1k 1k
let r_x_l = 1e-6/abs(i(vrx_x))
echo "r_x_l_mohm = $&r_x_l"

* range L at the peaks
* both signs are run because only i_Y = -16 uA gives M1 its largest current
alter imixer dc = 16u
op
let m1_current_pos = @m.xdut.xcore.xycg.xm1a.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1b.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1c.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1d.msky130_fd_pr__nfet_01v8[id]
let m1_current_pos_ua = 1e6*m1_current_pos
echo "l_m1_current_at_plus_16ua_ua = $&m1_current_pos_ua"
let x_bottom = v(x)
let x_bottom_mv = 1000*(v(x)-v(vmid))
let vds_xsink = v(xdut.xcore.xxmirror.sink_a)
let vdsat_xsink = @m.xdut.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_xcas = v(x)-v(xdut.xcore.xxmirror.sink_a)
let vdsat_xcas = @m.xdut.xcore.xxmirror.xmxc1.msky130_fd_pr__nfet_01v8[vdsat]
let x_bottom_margin = v(x)-vdsat_xsink-vdsat_xcas
let xsink_margin = vds_xsink-vdsat_xsink
let xcas_margin = vds_xcas-vdsat_xcas
let z_bottom = v(z)
let z_bottom_margin = v(z)-@m.xdut.xcore.xfollower.xm17.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let z_minus_x_bottom_mv = 1000*(v(z)-v(x))
echo "l_x_bottom_v = $&x_bottom"
echo "l_x_bottom_offset_mv = $&x_bottom_mv"
echo "l_x_bottom_vds_sink_v = $&vds_xsink"
echo "l_x_bottom_vdsat_sink_v = $&vdsat_xsink"
echo "l_x_bottom_vds_cascode_v = $&vds_xcas"
echo "l_x_bottom_vdsat_cascode_v = $&vdsat_xcas"
echo "l_x_bottom_margin_v = $&x_bottom_margin"
echo "l_x_bottom_sink_margin_v = $&xsink_margin"
echo "l_x_bottom_cascode_margin_v = $&xcas_margin"
echo "l_z_bottom_v = $&z_bottom"
echo "l_z_bottom_margin_v = $&z_bottom_margin"
echo "l_z_minus_x_bottom_mv = $&z_minus_x_bottom_mv"

alter imixer dc = -16u
op
let m1_current = @m.xdut.xcore.xycg.xm1a.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1b.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1c.msky130_fd_pr__nfet_01v8[id]+@m.xdut.xcore.xycg.xm1d.msky130_fd_pr__nfet_01v8[id]
let m1_current_ua = 1e6*m1_current
let g1 = v(xdut.xcore.xycg.g1)
let g1_limit = v(xdut.xcore.xycg.top_b)-abs(@m.xdut.xcore.xycg.xmy10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let g1_margin = g1_limit-g1
let vds1 = v(xdut.xcore.drain)-v(y)
let vdsat1 = @m.xdut.xcore.xycg.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let vds1_margin = vds1-vdsat1
let vsg6 = v(vdd)-v(xdut.xcore.drain)
echo "l_peak_m1_current_ua = $&m1_current_ua"
echo "l_peak_g1_v = $&g1"
echo "l_peak_g1_limit_v = $&g1_limit"
echo "l_peak_g1_margin_v = $&g1_margin"
echo "l_peak_vds1_v = $&vds1"
echo "l_peak_vdsat1_v = $&vdsat1"
echo "l_peak_vds1_margin_v = $&vds1_margin"
echo "l_peak_vsg6_v = $&vsg6"
foreach unit a c
  let vsd6 = v(vdd)-v(xdut.xcore.xxmirror.top6_{$unit})
  let vsd6c = v(xdut.xcore.xxmirror.top6_{$unit})-v(xdut.xcore.drain)
  let m6_margin = vsd6-abs(@m.xdut.xcore.xxmirror.xm6{$unit}1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m6c_margin = vsd6c-abs(@m.xdut.xcore.xxmirror.xm6c{$unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "l_peak_m6_{$unit}_margin_v = $&m6_margin"
  echo "l_peak_m6_cascode_{$unit}_margin_v = $&m6c_margin"
end

let x_top = v(x)
let x_top_mv = 1000*(v(x)-v(vmid))
let vsd7 = v(vdd)-v(xdut.xcore.xxmirror.top_a)
let vsdsat7 = abs(@m.xdut.xcore.xxmirror.xm7a1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsd7c = v(xdut.xcore.xxmirror.top_a)-v(x)
let vsdsat7c = abs(@m.xdut.xcore.xxmirror.xm7ca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let x_top_margin = v(vdd)-v(x)-vsdsat7-vsdsat7c
let m7_margin = vsd7-vsdsat7
let m7c_margin = vsd7c-vsdsat7c
let z_top = v(z)
let z_top_margin = v(vdd)-v(z)-abs(@m.xdut.xcore.xfollower.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let z_minus_x_top_mv = 1000*(v(z)-v(x))
echo "l_x_top_v = $&x_top"
echo "l_x_top_offset_mv = $&x_top_mv"
echo "l_x_top_vsd7_v = $&vsd7"
echo "l_x_top_vsdsat7_v = $&vsdsat7"
echo "l_x_top_vsd7_cascode_v = $&vsd7c"
echo "l_x_top_vsdsat7_cascode_v = $&vsdsat7c"
echo "l_x_top_margin_v = $&x_top_margin"
echo "l_x_top_m7_margin_v = $&m7_margin"
echo "l_x_top_m7_cascode_margin_v = $&m7c_margin"
echo "l_z_top_v = $&z_top"
echo "l_z_top_margin_v = $&z_top_margin"
echo "l_z_minus_x_top_mv = $&z_minus_x_top_mv"
* offset cases
* the 0.75 uA of 3-sigma offset current at y adds to each 80 % peak and takes from it
* every analysis opens a new plot, so the case is settled in shell variables before each op
let vdd_level = v(vdd)
set vdd_level = $&vdd_level
foreach peak 4u 16u
  set range = l
  alter vrange dc = 0
  if $peak < 10u
    set range = h
    alter vrange dc = $vdd_level
  end
  foreach sign -1 1
    foreach shift 0.75u -0.75u
      let current = $sign*($peak+$shift)
      alter imixer dc = $&current
      set end = bottom
      if current < 0
        set end = top
      end
      set case = offset
      if $shift < 0
        set case = offset_against
      end
      op
      let x_now = v(x)
      let m7_margin = v(vdd)-v(xdut.xcore.xxmirror.top_a)-abs(@m.xdut.xcore.xxmirror.xm7a1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let m7c_margin = v(xdut.xcore.xxmirror.top_a)-v(x)-abs(@m.xdut.xcore.xxmirror.xm7ca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let xsink_margin = v(xdut.xcore.xxmirror.sink_a)-@m.xdut.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[vdsat]
      let xcas_margin = v(x)-v(xdut.xcore.xxmirror.sink_a)-@m.xdut.xcore.xxmirror.xmxc1.msky130_fd_pr__nfet_01v8[vdsat]
      echo "{$range}_x_{$end}_{$case}_v = $&x_now"
      echo "{$range}_x_{$end}_{$case}_m7_margin_v = $&m7_margin"
      echo "{$range}_x_{$end}_{$case}_m7_cascode_margin_v = $&m7c_margin"
      echo "{$range}_x_{$end}_{$case}_sink_margin_v = $&xsink_margin"
      echo "{$range}_x_{$end}_{$case}_sink_cascode_margin_v = $&xcas_margin"
    end
  end
end
.endc
.end
