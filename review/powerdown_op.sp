powered-down operating point: each bias line against its off rail, each power-down switch's current
.include cells/bomvey.spice
.include benches/fixture.spice

* en low with the bias input driven, and range_m held high against its gated pull-down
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
op

* distance of each line from the rail that turns its devices off
foreach line pb pcas pcasx ptail pcasx_b pcasx_c drain gate_b gate_c
  let value = 1e3*(v(supply)-v(xdut.xcore.$line))
  echo "{$line}_off_mv = $&value"
end
let value = 1e3*(v(supply)-v(xdut.xcore.xfollower.gate_n))
echo "gate_n_off_mv = $&value"
foreach line nsink ncas ntail nsink_b nsink_c ncas_b ncas_c
  let value = 1e3*v(xdut.xcore.$line)
  echo "{$line}_off_mv = $&value"
end
let value = 1e3*v(xdut.xcore.xycg.g1)
echo "g1_off_mv = $&value"
let value = 1e3*v(xdut.xcore.xfollower.gate_p)
echo "gate_p_off_mv = $&value"
let value = 1e3*v(ibias)
echo "ibias_off_mv = $&value"

* current of each power-down switch
foreach switch xmq0 xmq5 xmq6 xmq7
  let value = 1e9*abs(@m.xdut.xcore.xbias.{$switch}.msky130_fd_pr__nfet_01v8[id])
  echo "{$switch}_bias_na = $&value"
end
foreach switch xmq1 xmq2 xmq3 xmq4
  let value = 1e9*abs(@m.xdut.xcore.xbias.{$switch}.msky130_fd_pr__pfet_01v8[id])
  echo "{$switch}_bias_na = $&value"
end
let value = 1e9*abs(@m.xdut.xcore.xycg.xmq1.msky130_fd_pr__nfet_01v8[id])
echo "xmq1_ycg_na = $&value"
let value = 1e9*abs(@m.xdut.xcore.xfollower.xmqn.msky130_fd_pr__pfet_01v8[id])
echo "xmqn_follower_na = $&value"
let value = 1e9*abs(@m.xdut.xcore.xfollower.xmqp.msky130_fd_pr__nfet_01v8[id])
echo "xmqp_follower_na = $&value"
let value = 1e9*abs(@m.xdut.xcore.xrange.xmk1.msky130_fd_pr__pfet_01v8[id])
echo "xmk1_range_na = $&value"

let value = 1e9*i(vsupply)
echo "supply_na = $&value"
.endc
.end
