powered-down operating point: each bias line against its off rail, the current of each power-down path
.include cells/bomvey.spice
.include benches/fixture.spice

* en low with the bias input driven, range_m held high against its gated pull-down and then at
* mid-rail, where a floating pin would turn on both devices of a plain inverter
Vdd vdd 0 {vdd}
Vsupply vdd supply 0
Ven en_source 0 0
Vrange_h range_h_source 0 0
Vrange_m range_m_source 0 {vdd}

Rmixer y vrefy 10k
Cmixer y vrefy 1p

Xdut supply 0 y x z vrefy vmid ibias range_h range_m en bomvey
Cz z 0 2p

.control
set num_threads=1
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set bias = @m.xdut.xcore.xbias
set range = @m.xdut.xcore.xrange

set states = ( high mid )
foreach index 1 2
  set state = $states[$index]
  if $index = 2
    let half = v(supply)/2
    alter vrange_m dc = $&half
  end
  op

* distance of each line from the rail that turns its devices off
  foreach line pb pcas pcasx ptail pcasx_b pcasx_c drain gate_b gate_c
    let value = 1e3*(v(supply)-v(xdut.xcore.$line))
    echo "{$line}_off_mv_{$state} = $&value"
  end
  let value = 1e3*(v(supply)-v(xdut.xcore.xbias.psink))
  echo "psink_off_mv_{$state} = $&value"
  let value = 1e3*(v(supply)-v(xdut.xcore.xfollower.gate_n))
  echo "gate_n_off_mv_{$state} = $&value"
  foreach line nsink ncas ntail nsink_b nsink_c ncas_b ncas_c
    let value = 1e3*v(xdut.xcore.$line)
    echo "{$line}_off_mv_{$state} = $&value"
  end
  let value = 1e3*v(xdut.xcore.xycg.g1)
  echo "g1_off_mv_{$state} = $&value"
  let value = 1e3*v(xdut.xcore.xfollower.gate_p)
  echo "gate_p_off_mv_{$state} = $&value"
  let value = 1e3*v(ibias)
  echo "ibias_off_mv_{$state} = $&value"
  let value = 1e3*v(range_m)
  echo "range_m_mv_{$state} = $&value"

* xmq0 carries the bias input, which the fixture feeds from outside the supply
  let value = 1e9*abs({$bias}.xmq0.{$nfet}[id])
  echo "xmq0_bias_na_{$state} = $&value"

* pull-downs and pull-ups
  foreach switch xmq5 xmq6 xmq7 xmb14 xmb17 xmb27 xmb30
    let {$switch}_bias = abs({$bias}.{$switch}.{$nfet}[id])
  end
  foreach switch xmq1 xmq2 xmq3 xmq4 xmq8 xmb20 xmb33
    let {$switch}_bias = abs({$bias}.{$switch}.{$pfet}[id])
  end
  let xmq1_ycg = abs(@m.xdut.xcore.xycg.xmq1.{$nfet}[id])
  let xmqn_follower = abs(@m.xdut.xcore.xfollower.xmqn.{$pfet}[id])
  let xmqp_follower = abs(@m.xdut.xcore.xfollower.xmqp.{$nfet}[id])
  let xmk1_range = abs({$range}.xmk1.{$pfet}[id])
  let xmg3_range = abs({$range}.xmg3.{$pfet}[id])
  let xmg6_range = abs({$range}.xmg6.{$pfet}[id])
  let range_m_pull_down = abs({$range}.xmp2.{$nfet}[id])

* off output devices, mirror units into x and the follower into z
  let mirror_output = 0
  foreach unit a1 a2 a3 a4 b1 b2 b3 b4 c1 c2 c3 c4
    let mirror_output = mirror_output + abs(@m.xdut.xcore.xxmirror.xm7{$unit}.{$pfet}_lvt[id])
  end
  let follower_output = abs(@m.xdut.xcore.xfollower.xm16.{$pfet}_lvt[id])

* each decoder gate's current, through its pfets from vdd
  let en_inverter = abs({$range}.xmd1.{$pfet}[id])
  let on_a_inverter = abs({$range}.xmd3.{$pfet}[id])
  let range_h_inverter = abs({$range}.xmd5.{$pfet}[id])
  let range_m_nand = abs({$range}.xmd7.{$pfet}[id] + {$range}.xmd23.{$pfet}[id])
  let on_m_nand = abs({$range}.xmd9.{$pfet}[id] + {$range}.xmd10.{$pfet}[id])
  let on_m_inverter = abs({$range}.xmd13.{$pfet}[id])
  let on_l_nand = abs({$range}.xmd15.{$pfet}[id] + {$range}.xmd16.{$pfet}[id] + {$range}.xmd17.{$pfet}[id])
  let on_l_inverter = abs({$range}.xmd21.{$pfet}[id])

  let listed = 0
  let largest = 0
  set largest_path = none
  foreach path xmq5_bias xmq6_bias xmq7_bias xmb14_bias xmb17_bias xmb27_bias xmb30_bias
+ xmq1_bias xmq2_bias xmq3_bias xmq4_bias xmq8_bias xmb20_bias xmb33_bias
+ xmq1_ycg xmqn_follower xmqp_follower xmk1_range xmg3_range xmg6_range range_m_pull_down
+ en_inverter on_a_inverter range_h_inverter range_m_nand on_m_nand on_m_inverter on_l_nand on_l_inverter
+ mirror_output follower_output
    let value = 1e9*{$path}
    echo "{$path}_na_{$state} = $&value"
    let listed = listed + value
    if value gt largest
      let largest = value
      set largest_path = $path
    end
  end
  echo "largest power-down path with range_m $state: $largest_path"
  echo "largest_path_na_{$state} = $&largest"
  echo "listed_paths_na_{$state} = $&listed"
  let value = 1e9*i(vsupply)
  echo "supply_na_{$state} = $&value"
  let value = value - listed
  echo "other_na_{$state} = $&value"
end
.endc
.end
