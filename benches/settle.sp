Vernier midscale settling through the shifters
.include $ROOT/spice/vernier.spice

* Bank word 0x7F, 0x80 at 100 ns, back to 0x7F at 700 ns, 200 ps edges
* Each bit leaves through 1 kohm, about a kit buffer's output. The dc value
* of each source is its 0x80 level, which the op analysis alone reads.
vbit0 n0 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit1 n1 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit2 n2 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit3 n3 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit4 n4 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit5 n5 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit6 n6 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit7 n7 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd} 700n {vdd} 700.2n 0)
rbit0 n0 b0 1k
rbit1 n1 b1 1k
rbit2 n2 b2 1k
rbit3 n3 b3 1k
rbit4 n4 b4 1k
rbit5 n5 b5 1k
rbit6 n6 b6 1k
rbit7 n7 b7 1k

xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh 0 vernier
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
rport_in rf_in 0 50
rport_out rf_out 0 50

* KLU factors the reduced banks' resistor meshes several times faster
.options klu
.control
set num_threads=1
save xdut.g0 xdut.c0 xdut.g1 xdut.c1 xdut.g2 xdut.c2 xdut.g3 xdut.c3 xdut.g4 xdut.c4 xdut.g5 xdut.c5 xdut.g6 xdut.c6 xdut.g7 xdut.c7
save xdut.xend_in.xbit0_gate_upper xdut.xend_in.xbit0_gate_lower xdut.xend_in.xbit0_top xdut.xend_in.xbit0_mid
save xdut.xend_in.xbit1_gate_upper xdut.xend_in.xbit1_gate_lower xdut.xend_in.xbit1_top xdut.xend_in.xbit1_mid
save xdut.xend_in.xbit2_gate_upper xdut.xend_in.xbit2_gate_lower xdut.xend_in.xbit2_top xdut.xend_in.xbit2_mid
save xdut.xend_in.xbit3_gate_upper xdut.xend_in.xbit3_gate_lower xdut.xend_in.xbit3_top xdut.xend_in.xbit3_mid
save xdut.xend_in.xbit4_gate_upper xdut.xend_in.xbit4_gate_lower xdut.xend_in.xbit4_top xdut.xend_in.xbit4_mid
save xdut.xend_in.xbit5_gate_upper xdut.xend_in.xbit5_gate_lower xdut.xend_in.xbit5_top xdut.xend_in.xbit5_mid
save xdut.xend_in.xbit6_gate_upper xdut.xend_in.xbit6_gate_lower xdut.xend_in.xbit6_top xdut.xend_in.xbit6_mid
save xdut.xend_in.xbit7_gate_upper xdut.xend_in.xbit7_gate_lower xdut.xend_in.xbit7_top xdut.xend_in.xbit7_mid
save xdut.xmid.xbit0_gate_upper xdut.xmid.xbit0_gate_lower xdut.xmid.xbit0_top xdut.xmid.xbit0_mid
save xdut.xmid.xbit1_gate_upper xdut.xmid.xbit1_gate_lower xdut.xmid.xbit1_top xdut.xmid.xbit1_mid
save xdut.xmid.xbit2_gate_upper xdut.xmid.xbit2_gate_lower xdut.xmid.xbit2_top xdut.xmid.xbit2_mid
save xdut.xmid.xbit3_gate_upper xdut.xmid.xbit3_gate_lower xdut.xmid.xbit3_top xdut.xmid.xbit3_mid
save xdut.xmid.xbit4_gate_upper xdut.xmid.xbit4_gate_lower xdut.xmid.xbit4_top xdut.xmid.xbit4_mid
save xdut.xmid.xbit5_gate_upper xdut.xmid.xbit5_gate_lower xdut.xmid.xbit5_top xdut.xmid.xbit5_mid
save xdut.xmid.xbit6_gate_upper xdut.xmid.xbit6_gate_lower xdut.xmid.xbit6_top xdut.xmid.xbit6_mid
save xdut.xmid.xbit7_gate_upper xdut.xmid.xbit7_gate_lower xdut.xmid.xbit7_top xdut.xmid.xbit7_mid
save xdut.xend_out.xbit0_gate_upper xdut.xend_out.xbit0_gate_lower xdut.xend_out.xbit0_top xdut.xend_out.xbit0_mid
save xdut.xend_out.xbit1_gate_upper xdut.xend_out.xbit1_gate_lower xdut.xend_out.xbit1_top xdut.xend_out.xbit1_mid
save xdut.xend_out.xbit2_gate_upper xdut.xend_out.xbit2_gate_lower xdut.xend_out.xbit2_top xdut.xend_out.xbit2_mid
save xdut.xend_out.xbit3_gate_upper xdut.xend_out.xbit3_gate_lower xdut.xend_out.xbit3_top xdut.xend_out.xbit3_mid
save xdut.xend_out.xbit4_gate_upper xdut.xend_out.xbit4_gate_lower xdut.xend_out.xbit4_top xdut.xend_out.xbit4_mid
save xdut.xend_out.xbit5_gate_upper xdut.xend_out.xbit5_gate_lower xdut.xend_out.xbit5_top xdut.xend_out.xbit5_mid
save xdut.xend_out.xbit6_gate_upper xdut.xend_out.xbit6_gate_lower xdut.xend_out.xbit6_top xdut.xend_out.xbit6_mid
save xdut.xend_out.xbit7_gate_upper xdut.xend_out.xbit7_gate_lower xdut.xend_out.xbit7_top xdut.xend_out.xbit7_mid

* Static 0x80 state, for each node's own final value after the rising word
op
set plot_high = $curplot

* Transient from the static 0x7F state
tran 1n 1.2u 0 1n
linearize

* Measure each node 500 ns after each edge against its own final value, as a
* share of its own step, with the time at which it last leaves the 1 % band
* and its static offset from its line in both end states
let worst = 0
let slowest = 0
let offset = 0
set nodes = ( gate_upper gate_lower top mid )
set lines = ( g g c c )
foreach bank end_in mid end_out
  let bank_worst = 0
  foreach bit 0 1 2 3 4 5 6 7
    foreach index 1 2 3 4
      set node = $nodes[$index]
      set line = $lines[$index]
      let node_v = v(xdut.x{$bank}.xbit{$bit}_{$node})
      let line_v = v(xdut.{$line}{$bit})
      let low_final = node_v[0]
      let high_final = {$plot_high}.v(xdut.x{$bank}.xbit{$bit}_{$node})
      let high_line = {$plot_high}.v(xdut.{$line}{$bit})
      let step = abs(high_final - low_final)
      let error = 100*abs(node_v - high_final)/step
      let error_up = error[600]
      let band = error[100,699]
      let outside = vecmax(band gt 1)
      let last = 0
      if outside > 0
        let last = vecmax((band gt 1)*vector(600))
      end
      let error = 100*abs(node_v - low_final)/step
      let error_down = error[1200]
      let band = error[700,1200]
      let outside_down = vecmax(band gt 1)
      let last_down = 0
      if outside_down > 0
        let last_down = vecmax((band gt 1)*vector(501))
      end
      let node_offset = 100*(abs(low_final - line_v[0]) + abs(high_final - high_line) + abs(abs(low_final - line_v[0]) - abs(high_final - high_line)))/2/step
      let node_worst = (error_up + error_down + abs(error_up - error_down))/2
      let node_slowest = (last + last_down + abs(last - last_down))/2
      let bank_worst = (bank_worst + node_worst + abs(bank_worst - node_worst))/2
      let slowest = (slowest + node_slowest + abs(slowest - node_slowest))/2
      let offset = (offset + node_offset + abs(offset - node_offset))/2
    end
  end
  echo "settle_{$bank}_pct = $&bank_worst"
  let worst = (worst + bank_worst + abs(worst - bank_worst))/2
end
echo "settle_err_pct = $&worst"
echo "settle_time_ns = $&slowest"
echo "settle_offset_pct = $&offset"
.endc
.end
