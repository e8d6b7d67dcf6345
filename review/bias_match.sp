bias currents of the i and q channels, range H, no signal
.include cells/bomvey_iq.spice
.include benches/fixture.spice

* q channel bias, fed as the fixture feeds ibias
Ibias_q vdd ibias_q 1u
Ribias_q vdd ibias_q 10meg

* supply ramp from zero with no operating point, en and range_h following the supply
Vdd vdd 0 pwl(0 0 5u {vdd})
Ven en_source vdd 0
Brange_h range_h_source 0 v = {h_range_h}*v(vdd)
Vrange_m range_m_source 0 {h_range_m}

Rmixer_i y_i vrefy 10k
Cmixer_i y_i vrefy 1p
Rmixer_q y_q vrefy 10k
Cmixer_q y_q vrefy 1p

Xdut vdd 0 y_i y_q x_i x_q z_i z_q ibias ibias_q vrefy vmid range_h range_m en bomvey_iq
Cz_i z_i 0 2p
Cz_q z_q 0 2p

.control
set num_threads=1

* device currents of each channel: bias from xmb6 into the sink diode, range-H x sink,
* follower tail line
save @m.xdut.xi.xcore.xbias.xmb6.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xq.xcore.xbias.xmb6.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xi.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xq.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xi.xcore.xbias.xmb21.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xq.xcore.xbias.xmb21.msky130_fd_pr__pfet_01v8[id]

* the currents are taken from a transient after settling, because a failed operating point
* would silently become a transient one
tran 50n 40u uic

meas tran bias_i avg @m.xdut.xi.xcore.xbias.xmb6.msky130_fd_pr__pfet_01v8[id] from=30u to=40u
meas tran bias_q avg @m.xdut.xq.xcore.xbias.xmb6.msky130_fd_pr__pfet_01v8[id] from=30u to=40u
meas tran sink_i avg @m.xdut.xi.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
meas tran sink_q avg @m.xdut.xq.xcore.xxmirror.xmx1.msky130_fd_pr__nfet_01v8[id] from=30u to=40u
meas tran tail_i avg @m.xdut.xi.xcore.xbias.xmb21.msky130_fd_pr__pfet_01v8[id] from=30u to=40u
meas tran tail_q avg @m.xdut.xq.xcore.xbias.xmb21.msky130_fd_pr__pfet_01v8[id] from=30u to=40u

foreach name bias sink tail
  foreach channel i q
    let value = 1e6*abs({$name}_{$channel})
    echo "{$name}_{$channel}_ua = $&value"
  end
  let value = 100*({$name}_i/{$name}_q - 1)
  echo "{$name}_difference_pct = $&value"
end
.endc
.end
