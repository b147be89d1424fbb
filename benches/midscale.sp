Vernier midscale step through the shifters, with the package and a tone
.include $ROOT/spice/vernier.spice

* Supplies on the board, and the package of the function bench: one bond
* wire on each supply and two in parallel on vss, 1 nH and 0.1 ohm each,
* with the on-chip decoupling
vdd vdd_board 0 {vdd}
vddh vddh_board 0 {vddh}
lbond_vdd vdd_board vdd_wire 1n
rbond_vdd vdd_wire vdd 0.1
lbond_vddh vddh_board vddh_wire 1n
rbond_vddh vddh_wire vddh 0.1
lbond_vss vss vss_wire 0.5n
rbond_vss vss_wire 0 0.05
xdecouple_vdd vdd vss cap_cmim w=258u l=258u
xdecouple_vddh vddh vss cap_cmim w=365u l=365u

* Bank words of the reset table: phase word 85 (0xAB), then 63 (0x7E) at
* 20 ns, 64 (0x81) at 170 ns and 63 again at 320 ns, 200 ps edges, each
* bit through a kit buffer as the map's output register drives it
vbit0 n0 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 170n 0 170.2n {vdd} 320n {vdd} 320.2n 0)
vbit1 n1 0 pwl(0 {vdd} 170n {vdd} 170.2n 0 320n 0 320.2n {vdd})
vbit2 n2 0 pwl(0 0 20n 0 20.2n {vdd} 170n {vdd} 170.2n 0 320n 0 320.2n {vdd})
vbit3 n3 0 pwl(0 {vdd} 170n {vdd} 170.2n 0 320n 0 320.2n {vdd})
vbit4 n4 0 pwl(0 0 20n 0 20.2n {vdd} 170n {vdd} 170.2n 0 320n 0 320.2n {vdd})
vbit5 n5 0 pwl(0 {vdd} 170n {vdd} 170.2n 0 320n 0 320.2n {vdd})
vbit6 n6 0 pwl(0 0 20n 0 20.2n {vdd} 170n {vdd} 170.2n 0 320n 0 320.2n {vdd})
vbit7 n7 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 170n 0 170.2n {vdd} 320n {vdd} 320.2n 0)
xbuf0 b0 n0 vdd vss sg13g2_buf_2
xbuf1 b1 n1 vdd vss sg13g2_buf_2
xbuf2 b2 n2 vdd vss sg13g2_buf_2
xbuf3 b3 n3 vdd vss sg13g2_buf_2
xbuf4 b4 n4 vdd vss sg13g2_buf_2
xbuf5 b5 n5 vdd vss sg13g2_buf_2
xbuf6 b6 n6 vdd vss sg13g2_buf_2
xbuf7 b7 n7 vdd vss sg13g2_buf_2
cwire_b0 b0 vss 20f
cwire_b1 b1 vss 20f
cwire_b2 b2 vss 20f
cwire_b3 b3 vss 20f
cwire_b4 b4 vss 20f
cwire_b5 b5 vss 20f
cwire_b6 b6 vss 20f
cwire_b7 b7 vss 20f

* Line between a 50 ohm source and a 50 ohm load, -10 dBm available
vtone tone 0 dc 0 sin(0 0.2 2.1G)
rsource tone rf_in 50
rload rf_out 0 50
xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh vss vernier

* As the function bench: the phase differences read here are far coarser
* than a reltol of 1e-3, and KLU factors the reduced banks' meshes faster
.options reltol=1e-3 klu

.control
set num_threads=1
save rf_out vss vdd vddh vddh_board
save xdut.g0 xdut.g1 xdut.g2 xdut.g3 xdut.g4 xdut.g5 xdut.g6 xdut.g7
save xdut.xmid.xbit0_gate_upper xdut.xmid.xbit1_gate_upper xdut.xmid.xbit2_gate_upper xdut.xmid.xbit3_gate_upper
save xdut.xmid.xbit4_gate_upper xdut.xmid.xbit5_gate_upper xdut.xmid.xbit6_gate_upper xdut.xmid.xbit7_gate_upper
save xdut.xmid.xbit0_gate_lower xdut.xmid.xbit1_gate_lower xdut.xmid.xbit2_gate_lower xdut.xmid.xbit3_gate_lower
save xdut.xmid.xbit4_gate_lower xdut.xmid.xbit5_gate_lower xdut.xmid.xbit6_gate_lower xdut.xmid.xbit7_gate_lower
save xdut.xend_in.xbit0_gate_upper xdut.xend_in.xbit1_gate_upper xdut.xend_in.xbit2_gate_upper xdut.xend_in.xbit3_gate_upper
save xdut.xend_in.xbit4_gate_upper xdut.xend_in.xbit5_gate_upper xdut.xend_in.xbit6_gate_upper xdut.xend_in.xbit7_gate_upper
save xdut.xend_in.xbit0_gate_lower xdut.xend_in.xbit1_gate_lower xdut.xend_in.xbit2_gate_lower xdut.xend_in.xbit3_gate_lower
save xdut.xend_in.xbit4_gate_lower xdut.xend_in.xbit5_gate_lower xdut.xend_in.xbit6_gate_lower xdut.xend_in.xbit7_gate_lower
* A 20 ps step ceiling: on the first shifter at typ it read the midscale
* excursions 27.17 and 30.37 deg against 26.62 and 29.73 deg at 10 ps, about
* 2 % high, in 187 s of CPU instead of 336 s
tran 20p 470n 0 20p
wrdata midscale.txt v(rf_out)

* Gate lines and the devices' own gate nodes above on-chip vddh, the kick
* that switching adds; the RF tone is small here, so this is switching
let gate_over_worst = -1e9
foreach k 0 1 2 3 4 5 6 7
  let over = 1000*vecmax(v(xdut.g{$k}) - v(vddh))
  echo "g{$k}_over_vddh_mv = $&over"
  let gate_over_worst = (gate_over_worst + over + abs(gate_over_worst - over))/2
end
echo "gate_over_vddh_mv = $&gate_over_worst"
let inner_over_worst = -1e9
foreach bank mid end_in
  let bank_over = -1e9
  foreach k 0 1 2 3 4 5 6 7
    foreach node gate_upper gate_lower
      let over = 1000*vecmax(v(xdut.x{$bank}.xbit{$k}_{$node}) - v(vddh))
      let bank_over = (bank_over + over + abs(bank_over - over))/2
    end
  end
  echo "inner_{$bank}_over_vddh_mv = $&bank_over"
  let inner_over_worst = (inner_over_worst + bank_over + abs(inner_over_worst - bank_over))/2
end
echo "inner_gate_over_vddh_mv = $&inner_over_worst"
let vddh_droop_mv = 1000*vecmax(abs(v(vddh) - v(vddh_board)))
let vss_bounce_mv = 1000*vecmax(abs(v(vss)))
print vddh_droop_mv vss_bounce_mv
.endc
.end
