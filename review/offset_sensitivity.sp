offset of z from one-sigma threshold shifts of single matched devices, both ranges, no signal
.include cells/bomvey.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut vdd 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.control
set num_threads=1
save v(z) v(vmid)

* threshold matching coefficients in mV um, from the matching constants
* sw_mm_vth0_sky130_fd_pr__<model> of combined/continuous/models_global.spice; each model's
* delvto in combined/continuous/models_fet.spice draws them over sqrt(l*w*mult), with w the
* whole width of all fingers
set models = ( nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt )
set coefficients = ( 3.356 5.456 5.856 10.89 )

* device groups: name, block, model (index into models), number of devices
set groups = ( y_pair y_top_mirror y_top_cascodes y_folded_cascodes y_folding_sinks y_tail )
set blocks = ( xycg xycg xycg xycg xycg xycg )
set kinds = ( 4 4 4 1 1 3 )
set counts = ( 2 2 2 2 2 1 )
set devices = ( xmy1 xmy2 xmy7 xmy8 xmy9 xmy10 xmy5 xmy6 xmy3 xmy4 xmyt )

* every finger of M6 and M7 is an instance of its own with its own draw
set groups = ( $groups mirror_unit_a mirror_units_bc mirror_cascodes )
set blocks = ( $blocks xxmirror xxmirror xxmirror )
set kinds = ( $kinds 4 4 4 )
set counts = ( $counts 8 16 6 )
set devices = ( $devices xm6a1 xm6a2 xm6a3 xm6a4 xm7a1 xm7a2 xm7a3 xm7a4 )
set devices = ( $devices xm6b1 xm6b2 xm6b3 xm6b4 xm7b1 xm7b2 xm7b3 xm7b4 )
set devices = ( $devices xm6c1 xm6c2 xm6c3 xm6c4 xm7c1 xm7c2 xm7c3 xm7c4 )
set devices = ( $devices xm6ca xm6cb xm6cc xm7ca xm7cb xm7cc )

set groups = ( $groups y_sink y_sink_cascodes x_sink x_sink_cascodes )
set blocks = ( $blocks xycg xycg xxmirror xxmirror )
set kinds = ( $kinds 1 1 1 1 )
set counts = ( $counts 3 3 3 3 )
set devices = ( $devices xms1 xms2 xms3 xmsc1 xmsc2 xmsc3 xmx1 xmx2 xmx3 xmxc1 xmxc2 xmxc3 )

set groups = ( $groups follower_n_pair follower_p_pair follower_n_load follower_p_load )
set blocks = ( $blocks xfollower xfollower xfollower xfollower )
set kinds = ( $kinds 2 4 4 2 )
set counts = ( $counts 2 2 2 2 )
set devices = ( $devices xmn1 xmn2 xmp1 xmp2 xmn3 xmn4 xmp3 xmp4 )

* sigma of each device, from its own w and l
let sigma = vector($#devices)*0
let group = 1
let member = 0
let index = 0
foreach device $devices
  set block = $blocks[$&group]
  set kind = $kinds[$&group]
  set model = $models[$kind]
  set coefficient = $coefficients[$kind]
  let width = 1e6*@m.xdut.xcore.{$block}.{$device}.msky130_fd_pr__{$model}[w]
  let length = 1e6*@m.xdut.xcore.{$block}.{$device}.msky130_fd_pr__{$model}[l]
  let sigma[$&index] = 1e-3*$coefficient/sqrt(width*length)
  * the kit scales the nfet_01v8 draw by its size terms as well
  if $kind = 1
    let sigma[$&index] = sigma[index]*(0.008*8/length+0.992)*(0.035*7/width+0.965)*(0.001*56/(width*length)+0.999)
  end
  let sigma_mv = 1e3*sigma[index]
  echo "{$device}_sigma_mv = $&sigma_mv"
  let index = index + 1
  let member = member + 1
  if member = $counts[$&group]
    let group = group + 1
    let member = 0
  end
end

* each device shifted by its own sigma in turn, then restored
foreach range h l
  op
  let rest = 1e3*(v(z)-v(vmid))
  set rest = $&rest
  echo "z_rest_{$range}_mv = $rest"
  setplot const
  destroy all
  let total = 0
  let group_total = 0
  let group = 1
  let member = 0
  let index = 0
  foreach device $devices
    set block = $blocks[$&group]
    set kind = $kinds[$&group]
    set model = $models[$kind]
    set path = @m.xdut.xcore.{$block}.{$device}.msky130_fd_pr__{$model}[delvto]
    let base = $path
    let threshold = base + sigma[index]
    alter $path = $&threshold
    op
    let level = 1e3*(v(z)-v(vmid))
    set level = $&level
    setplot const
    destroy all
    let change = $level - $rest
    echo "{$device}_{$range}_mv = $&change"
    alter $path = $&base
    let total = total + change^2
    let group_total = group_total + change^2
    let index = index + 1
    let member = member + 1
    if member = $counts[$&group]
      let group_rss = sqrt(group_total)
      set name = $groups[$&group]
      echo "{$name}_{$range}_mv = $&group_rss"
      let group = group + 1
      let member = 0
      let group_total = 0
    end
  end
  let rss = sqrt(total)
  echo "rss_{$range}_mv = $&rss"
  alter vrange dc = 0
end
.endc
.end
