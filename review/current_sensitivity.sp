output-stage current from one-sigma threshold shifts of single follower devices, range H, no signal
.include cells/core.spice
.include cells/network.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vrange_h range_h_source 0 {vdd}
Vrange_m range_m_source 0 0
Ven en_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

* output-stage current through an ammeter on the source of M16
Vddz vdd vddz 0
Xcore vdd vddz 0 y y x z zsense vrefy vmid ibias range_h range_m en rtap_m ctap_m rtap_l ctap_l core
Xnetwork x vmid rtap_m ctap_m rtap_l ctap_l 0 network
Cz z 0 2p
Vprobe zsense z 0

.control
set num_threads=1
save i(vddz)

* threshold matching coefficients in mV um, as in review/offset_sensitivity.sp
set models = ( nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt )
set coefficients = ( 3.356 5.456 5.856 10.89 )

* device groups: name, model (index into models), number of devices
set groups = ( n_pair p_pair n_load p_load n_tail p_tail )
set kinds = ( 2 4 4 2 1 3 )
set counts = ( 2 2 2 2 1 1 )
set devices = ( xmn1 xmn2 xmp1 xmp2 xmn3 xmn4 xmp3 xmp4 xmnt xmpt )
set groups = ( $groups n_replica n_reference p_replica p_reference output_n output_p )
set kinds = ( $kinds 4 1 2 3 4 2 )
set counts = ( $counts 1 1 1 1 1 1 )
set devices = ( $devices xmnr xmns xmpr xmps xm16 xm17 )

* sigma of each device, from its own w and l
let sigma = vector($#devices)*0
let group = 1
let member = 0
let index = 0
foreach device $devices
  set kind = $kinds[$&group]
  set model = $models[$kind]
  set coefficient = $coefficients[$kind]
  let width = 1e6*@m.xcore.xfollower.{$device}.msky130_fd_pr__{$model}[w]
  let length = 1e6*@m.xcore.xfollower.{$device}.msky130_fd_pr__{$model}[l]
  let sigma[$&index] = 1e-3*$coefficient/sqrt(width*length)
  if $kind = 1
    let sigma[$&index] = sigma[index]*(0.008*8/length+0.992)*(0.035*7/width+0.965)*(0.001*56/(width*length)+0.999)
  end
  let index = index + 1
  let member = member + 1
  if member = $counts[$&group]
    let group = group + 1
    let member = 0
  end
end

* each device shifted by its own sigma in turn, then restored
op
let rest = 1e6*i(vddz)
set rest = $&rest
echo "current_rest_ua = $rest"
setplot const
destroy all
let total = 0
let group_total = 0
let group = 1
let member = 0
let index = 0
foreach device $devices
  set kind = $kinds[$&group]
  set model = $models[$kind]
  set path = @m.xcore.xfollower.{$device}.msky130_fd_pr__{$model}[delvto]
  let base = $path
  let threshold = base + sigma[index]
  alter $path = $&threshold
  op
  let level = 1e6*i(vddz)
  set level = $&level
  setplot const
  destroy all
  let change = $level - $rest
  let sigma_mv = 1e3*sigma[index]
  echo "{$device}_sigma_mv = $&sigma_mv"
  echo "{$device}_ua = $&change"
  alter $path = $&base
  let total = total + change^2
  let group_total = group_total + change^2
  let index = index + 1
  let member = member + 1
  if member = $counts[$&group]
    let group_rss = sqrt(group_total)
    set name = $groups[$&group]
    echo "{$name}_ua = $&group_rss"
    let group = group + 1
    let member = 0
    let group_total = 0
  end
end
let rss = sqrt(total)
let rss_pct = 100*rss/$rest
echo "rss_ua = $&rss"
echo "rss_pct = $&rss_pct"
.endc
.end
