Reduced bank netlists against Magic's full ones
.include $ROOT/build/extracted/bank_end.full.spice
.include $ROOT/build/extracted/bank_mid.full.spice

* Banks alone, each through 50 ohm from port 5
xend_red end_red brg0 brg1 brg2 brg3 brg4 brg5 brg6 brg7 brc0 brc1 brc2 brc3 brc4 brc5 brc6 brc7 0 bank_end
xmid_red mid_red brg0 brg1 brg2 brg3 brg4 brg5 brg6 brg7 brc0 brc1 brc2 brc3 brc4 brc5 brc6 brc7 0 bank_mid
xend_full end_full bfg0 bfg1 bfg2 bfg3 bfg4 bfg5 bfg6 bfg7 bfc0 bfc1 bfc2 bfc3 bfc4 bfc5 bfc6 bfc7 0 bank_end_full
xmid_full mid_full bfg0 bfg1 bfg2 bfg3 bfg4 bfg5 bfg6 bfg7 bfc0 bfc1 bfc2 bfc3 bfc4 bfc5 bfc6 bfc7 0 bank_mid_full
vport5 banks 0 dc 0 ac 1 portnum 5 z0 50
rend_red banks end_red 50
rmid_red banks mid_red 50
rend_full banks end_full 50
rmid_full banks mid_full 50

* Two lines, end bank, coil, middle bank, coil, end bank
xline_red_in red_in rg0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 0 bank_end
xcoil_red_in red_in red_mid 0 coil
xline_red_mid red_mid rg0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 0 bank_mid
xcoil_red_out red_mid red_out 0 coil
xline_red_out red_out rg0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 0 bank_end
xline_full_in full_in fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 0 bank_end_full
xcoil_full_in full_in full_mid 0 coil
xline_full_mid full_mid fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 0 bank_mid_full
xcoil_full_out full_mid full_out 0 coil
xline_full_out full_out fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 0 bank_end_full
vport1 red_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 red_out 0 dc 0 ac 1 portnum 2 z0 50
vport3 full_in 0 dc 0 ac 1 portnum 3 z0 50
vport4 full_out 0 dc 0 ac 1 portnum 4 z0 50

* Supply levels, read once for the line sources that alter sets
vhigh high 0 {vddh}
vlow low 0 {vdd}

* Gate and channel lines, driven through 100 ohm
* Each line and each pair of banks alone gets lines of its own, so that no
* circuit couples to another through them.
vg0 gs0 0 dc 0
vg1 gs1 0 dc 0
vg2 gs2 0 dc 0
vg3 gs3 0 dc 0
vg4 gs4 0 dc 0
vg5 gs5 0 dc 0
vg6 gs6 0 dc 0
vg7 gs7 0 dc 0
vc0 cs0 0 dc 0
vc1 cs1 0 dc 0
vc2 cs2 0 dc 0
vc3 cs3 0 dc 0
vc4 cs4 0 dc 0
vc5 cs5 0 dc 0
vc6 cs6 0 dc 0
vc7 cs7 0 dc 0
xfeed_line_red gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ rg0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rc0 rc1 rc2 rc3 rc4 rc5 rc6 rc7 feed
xfeed_line_full gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 feed
xfeed_banks_red gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ brg0 brg1 brg2 brg3 brg4 brg5 brg6 brg7 brc0 brc1 brc2 brc3 brc4 brc5 brc6 brc7 feed
xfeed_banks_full gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ bfg0 bfg1 bfg2 bfg3 bfg4 bfg5 bfg6 bfg7 bfc0 bfc1 bfc2 bfc3 bfc4 bfc5 bfc6 bfc7 feed

.subckt feed gs0 gs1 gs2 gs3 gs4 gs5 gs6 gs7 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7
rg0 gs0 g0 100
rg1 gs1 g1 100
rg2 gs2 g2 100
rg3 gs3 g3 100
rg4 gs4 g4 100
rg5 gs5 g5 100
rg6 gs6 g6 100
rg7 gs7 g7 100
rc0 cs0 c0 100
rc1 cs1 c1 100
rc2 cs2 c2 100
rc3 cs3 c3 100
rc4 cs4 c4 100
rc5 cs5 c5 100
rc6 cs6 c6 100
rc7 cs7 c7 100
.ends feed
.options klu

.control
set num_threads=1

* Keep the supply levels in the constant plot, where the loop's vectors live
op
let high = v(high)
let low = v(low)
set high_volts = "$&high"
set low_volts = "$&low"
destroy all
setplot const
let high = $high_volts
let low = $low_volts
let rs_worst = 0
let loss_worst = 0
let phase_worst = 0
let s11_worst = 0
let s22_worst = 0
let finite = 1

* All bits off (state -1), each bit alone, then all on (state 8)
foreach state -1 0 1 2 3 4 5 6 7 8
  foreach k 0 1 2 3 4 5 6 7
    let on = ($state eq $k) + ($state eq 8)
    let gate = on*high
    let channel = (1 - on)*low
    alter vg{$k} dc = $&gate
    alter vc{$k} dc = $&channel
  end
  echo "reduce_compare: state $state"
  sp lin 3 1.8G 2.4G
  set sp_plot = $curplot

  * Compare the lines at 1.8, 2.1 and 2.4 GHz
  let loss = abs(db(S_2_1) - db(S_4_3))
  let phase = abs(180/pi*ph(S_2_1/S_4_3))
  let s11 = abs(S_1_1 - S_3_3)
  let s22 = abs(S_2_2 - S_4_4)
  let check = mean(loss + phase + s11 + s22)
  let loss = vecmax(loss)
  let phase = vecmax(phase)
  let s11 = vecmax(s11)
  let s22 = vecmax(s22)
  echo "  line: loss $&loss dB, phase $&phase deg, S11 $&s11, S22 $&s22"
  setplot const
  let finite = finite*({$sp_plot}.check lt 1e6)
  let loss = {$sp_plot}.loss
  let loss_worst = (loss_worst + loss + abs(loss_worst - loss))/2
  let phase = {$sp_plot}.phase
  let phase_worst = (phase_worst + phase + abs(phase_worst - phase))/2
  let s11 = {$sp_plot}.s11
  let s11_worst = (s11_worst + s11 + abs(s11_worst - s11))/2
  let s22 = {$sp_plot}.s22
  let s22_worst = (s22_worst + s22 + abs(s22_worst - s22))/2
  setplot $sp_plot

  * Bank admittance and bit top nodes at 2.1 GHz
  * A bit's top node is read at its capacitor's plate (the test point that
  * layout/reduce.tcl adds to both netlists), not at the label's point of the
  * top wiring: at the middle MSB, a shift of 5e-4 in the quadrature of the
  * off-state voltage there moved the series resistance by 1 %, and the
  * reduction's error read there went from 0.11 % to 0.82 % between Magic's
  * extractions of one drawing (doc/failures.rst, F-44).
  * The node voltages that sp leaves are those of the last port driven, so
  * port 5 must stay the last. Any other port leaves the banks at 0 V, and
  * the divisions below then stop the run.
  foreach bank end_red mid_red end_full mid_full
    let y_{$bank} = (v(banks)[1] - v({$bank})[1])/50/v({$bank})[1]
    foreach k 0 1 2 3 4 5 6 7
      let h_{$bank}_{$k} = v(x{$bank}.xbit{$k}_top_plate)[1]/v({$bank})[1]
    end
  end
  if $state = -1
    set plot_off = $sp_plot
  end

  * Series resistance of the one bit on, from its top node in both states
  * The top node splits the bit into Ct and the switch, so the two
  * ratios of top to rf voltage give Ct and the switch admittance.
  if $state ge 0 and $state le 7
    foreach bank end mid
      foreach side red full
        let hon = h_{$bank}_{$side}_{$state}
        let hoff = {$plot_off}.h_{$bank}_{$side}_{$state}
        let dy = y_{$bank}_{$side} - {$plot_off}.y_{$bank}_{$side}
        let yon = (1 - hon)*dy/(hoff - hon)
        let rs_{$side} = real(1/yon)
      end
      let error = 100*abs(rs_red - rs_full)/rs_full
      echo "  $bank bank bit $state: Rs reduced $&rs_red ohm, full $&rs_full ohm, difference $&error %"
      setplot const
      let finite = finite*({$sp_plot}.error lt 1e6)
      let error = {$sp_plot}.error
      let rs_worst = (rs_worst + error + abs(rs_worst - error))/2
      setplot $sp_plot
    end
  end
  if $state ge 0
    destroy $sp_plot
  end
  setplot const
end

* Print the worst of each, or fail if any was not a number
if finite = 1
  echo "rs_err_pct = $&rs_worst"
  echo "loss_err_db = $&loss_worst"
  echo "phase_err_deg = $&phase_worst"
  echo "s11_err = $&s11_worst"
  echo "s22_err = $&s22_worst"
else
  echo "Error: a comparison gave a value that is not a number"
end
.endc
.end
