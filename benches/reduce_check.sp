Reduced bank netlists against Magic's full ones, whole vernier line
.include $ROOT/spice/vernier.spice
.include $ROOT/build/extracted/vernier_full.spice
.include $ROOT/build/extracted/bank_end.full.spice
.include $ROOT/build/extracted/bank_mid.full.spice

* Two lines side by side, the reduced banks (xred) and the full ones (xfull)
xred red_in red_out rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdd vddh 0 vernier
xfull full_in full_out fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 vdd vddh 0 vernier_full
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vport1 red_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 red_out 0 dc 0 ac 1 portnum 2 z0 50
vport3 full_in 0 dc 0 ac 1 portnum 3 z0 50
vport4 full_out 0 dc 0 ac 1 portnum 4 z0 50

* Bank word 0x7F, 0x80 at 100 ns and 0x7F again at 700 ns for the transient.
* The dc value is the 0x80 level, and alter sets each static word. Each bit
* leaves through 1 kohm to each line, about a kit buffer's output.
vbit0 n0 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit1 n1 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit2 n2 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit3 n3 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit4 n4 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit5 n5 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit6 n6 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 700n 0 700.2n {vdd})
vbit7 n7 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd} 700n {vdd} 700.2n 0)
rred0 n0 rb0 1k
rfull0 n0 fb0 1k
rred1 n1 rb1 1k
rfull1 n1 fb1 1k
rred2 n2 rb2 1k
rfull2 n2 fb2 1k
rred3 n3 rb3 1k
rfull3 n3 fb3 1k
rred4 n4 rb4 1k
rfull4 n4 fb4 1k
rred5 n5 rb5 1k
rfull5 n5 fb5 1k
rred6 n6 rb6 1k
rfull6 n6 fb6 1k
rred7 n7 rb7 1k
rfull7 n7 fb7 1k

* Shifter guesses from each bit, held on the first iteration only (F-32)
.include $ROOT/benches/word_guess.spice
xguess_red0 n0 0 xred.xshift0.db xred.xshift0.gb xred.xshift0.cb xred.xshift0.x xred.xshift0.xb
+ xred.xshift0.y1 xred.xshift0.z xred.xshift0.rep xred.xshift0.on_ok xred.xshift0.pull_up
+ xred.xshift0.pull_up_stack xred.gr0 xred.xshift0.hold_n xred.xshift0.hold_stack xred.g0 xred.c0 word_guess_bit
xguess_red1 n1 0 xred.xshift1.db xred.xshift1.gb xred.xshift1.cb xred.xshift1.x xred.xshift1.xb
+ xred.xshift1.y1 xred.xshift1.z xred.xshift1.rep xred.xshift1.on_ok xred.xshift1.pull_up
+ xred.xshift1.pull_up_stack xred.gr1 xred.xshift1.hold_n xred.xshift1.hold_stack xred.g1 xred.c1 word_guess_bit
xguess_red2 n2 0 xred.xshift2.db xred.xshift2.gb xred.xshift2.cb xred.xshift2.x xred.xshift2.xb
+ xred.xshift2.y1 xred.xshift2.z xred.xshift2.rep xred.xshift2.on_ok xred.xshift2.pull_up
+ xred.xshift2.pull_up_stack xred.gr2 xred.xshift2.hold_n xred.xshift2.hold_stack xred.g2 xred.c2 word_guess_bit
xguess_red3 n3 0 xred.xshift3.db xred.xshift3.gb xred.xshift3.cb xred.xshift3.x xred.xshift3.xb
+ xred.xshift3.y1 xred.xshift3.z xred.xshift3.rep xred.xshift3.on_ok xred.xshift3.pull_up
+ xred.xshift3.pull_up_stack xred.gr3 xred.xshift3.hold_n xred.xshift3.hold_stack xred.g3 xred.c3 word_guess_bit
xguess_red4 n4 0 xred.xshift4.db xred.xshift4.gb xred.xshift4.cb xred.xshift4.x xred.xshift4.xb
+ xred.xshift4.y1 xred.xshift4.z xred.xshift4.rep xred.xshift4.on_ok xred.xshift4.pull_up
+ xred.xshift4.pull_up_stack xred.gr4 xred.xshift4.hold_n xred.xshift4.hold_stack xred.g4 xred.c4 word_guess_bit
xguess_red5 n5 0 xred.xshift5.db xred.xshift5.gb xred.xshift5.cb xred.xshift5.x xred.xshift5.xb
+ xred.xshift5.y1 xred.xshift5.z xred.xshift5.rep xred.xshift5.on_ok xred.xshift5.pull_up
+ xred.xshift5.pull_up_stack xred.gr5 xred.xshift5.hold_n xred.xshift5.hold_stack xred.g5 xred.c5 word_guess_bit
xguess_red6 n6 0 xred.xshift6.db xred.xshift6.gb xred.xshift6.cb xred.xshift6.x xred.xshift6.xb
+ xred.xshift6.y1 xred.xshift6.z xred.xshift6.rep xred.xshift6.on_ok xred.xshift6.pull_up
+ xred.xshift6.pull_up_stack xred.gr6 xred.xshift6.hold_n xred.xshift6.hold_stack xred.g6 xred.c6 word_guess_bit
xguess_red7 n7 0 xred.xshift7.db xred.xshift7.gb xred.xshift7.cb xred.xshift7.x xred.xshift7.xb
+ xred.xshift7.y1 xred.xshift7.z xred.xshift7.rep xred.xshift7.on_ok xred.xshift7.pull_up
+ xred.xshift7.pull_up_stack xred.gr7 xred.xshift7.hold_n xred.xshift7.hold_stack xred.g7 xred.c7 word_guess_bit
xguess_full0 n0 0 xfull.xshift0.db xfull.xshift0.gb xfull.xshift0.cb xfull.xshift0.x xfull.xshift0.xb
+ xfull.xshift0.y1 xfull.xshift0.z xfull.xshift0.rep xfull.xshift0.on_ok xfull.xshift0.pull_up
+ xfull.xshift0.pull_up_stack xfull.gr0 xfull.xshift0.hold_n xfull.xshift0.hold_stack xfull.g0 xfull.c0 word_guess_bit
xguess_full1 n1 0 xfull.xshift1.db xfull.xshift1.gb xfull.xshift1.cb xfull.xshift1.x xfull.xshift1.xb
+ xfull.xshift1.y1 xfull.xshift1.z xfull.xshift1.rep xfull.xshift1.on_ok xfull.xshift1.pull_up
+ xfull.xshift1.pull_up_stack xfull.gr1 xfull.xshift1.hold_n xfull.xshift1.hold_stack xfull.g1 xfull.c1 word_guess_bit
xguess_full2 n2 0 xfull.xshift2.db xfull.xshift2.gb xfull.xshift2.cb xfull.xshift2.x xfull.xshift2.xb
+ xfull.xshift2.y1 xfull.xshift2.z xfull.xshift2.rep xfull.xshift2.on_ok xfull.xshift2.pull_up
+ xfull.xshift2.pull_up_stack xfull.gr2 xfull.xshift2.hold_n xfull.xshift2.hold_stack xfull.g2 xfull.c2 word_guess_bit
xguess_full3 n3 0 xfull.xshift3.db xfull.xshift3.gb xfull.xshift3.cb xfull.xshift3.x xfull.xshift3.xb
+ xfull.xshift3.y1 xfull.xshift3.z xfull.xshift3.rep xfull.xshift3.on_ok xfull.xshift3.pull_up
+ xfull.xshift3.pull_up_stack xfull.gr3 xfull.xshift3.hold_n xfull.xshift3.hold_stack xfull.g3 xfull.c3 word_guess_bit
xguess_full4 n4 0 xfull.xshift4.db xfull.xshift4.gb xfull.xshift4.cb xfull.xshift4.x xfull.xshift4.xb
+ xfull.xshift4.y1 xfull.xshift4.z xfull.xshift4.rep xfull.xshift4.on_ok xfull.xshift4.pull_up
+ xfull.xshift4.pull_up_stack xfull.gr4 xfull.xshift4.hold_n xfull.xshift4.hold_stack xfull.g4 xfull.c4 word_guess_bit
xguess_full5 n5 0 xfull.xshift5.db xfull.xshift5.gb xfull.xshift5.cb xfull.xshift5.x xfull.xshift5.xb
+ xfull.xshift5.y1 xfull.xshift5.z xfull.xshift5.rep xfull.xshift5.on_ok xfull.xshift5.pull_up
+ xfull.xshift5.pull_up_stack xfull.gr5 xfull.xshift5.hold_n xfull.xshift5.hold_stack xfull.g5 xfull.c5 word_guess_bit
xguess_full6 n6 0 xfull.xshift6.db xfull.xshift6.gb xfull.xshift6.cb xfull.xshift6.x xfull.xshift6.xb
+ xfull.xshift6.y1 xfull.xshift6.z xfull.xshift6.rep xfull.xshift6.on_ok xfull.xshift6.pull_up
+ xfull.xshift6.pull_up_stack xfull.gr6 xfull.xshift6.hold_n xfull.xshift6.hold_stack xfull.g6 xfull.c6 word_guess_bit
xguess_full7 n7 0 xfull.xshift7.db xfull.xshift7.gb xfull.xshift7.cb xfull.xshift7.x xfull.xshift7.xb
+ xfull.xshift7.y1 xfull.xshift7.z xfull.xshift7.rep xfull.xshift7.on_ok xfull.xshift7.pull_up
+ xfull.xshift7.pull_up_stack xfull.gr7 xfull.xshift7.hold_n xfull.xshift7.hold_stack xfull.g7 xfull.c7 word_guess_bit
.options gminfactor=300 klu

.control
pre_osdi $ROOT/build/osdi/word_guess.osdi
set num_threads=1

* Keep the logic level in the constant plot, where the loop's vectors live
op
let supply = v(vdd)
set supply_volts = "$&supply"
destroy all
setplot const
let supply = $supply_volts
let loss_worst = 0
let phase_worst = 0

* Both end words and each bit alone, at 1.8, 2.1 and 2.4 GHz
foreach word 0 255 1 2 4 8 16 32 64 128
  let rest = $word
  let bit = 0
  while bit < 8
    let level = supply*(rest - 2*floor(rest/2))
    alter vbit{$&bit} dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  sp lin 3 1.8G 2.4G
  let loss = vecmax(abs(db(S_2_1) - db(S_4_3)))
  let phase = vecmax(abs(180/pi*cph(S_2_1/S_4_3)))
  let full_loss = vecmax(-db(S_4_3))
  echo "state $word: loss difference $&loss dB, phase difference $&phase deg, worst full loss $&full_loss dB"
  set sp_plot = $curplot
  setplot const
  let loss = {$sp_plot}.loss
  let phase = {$sp_plot}.phase
  let loss_worst = (loss_worst + loss + abs(loss_worst - loss))/2
  let phase_worst = (phase_worst + phase + abs(phase_worst - phase))/2
  destroy $sp_plot
end
echo "loss_err_db = $&loss_worst"
echo "phase_err_deg = $&phase_worst"

* Restore the swept sources to their 0x80 levels for the settling runs
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vbit5 dc = 0
alter vbit6 dc = 0
alter vbit7 dc = $&supply

* Static 0x80 state, for each node's own final value after the rising word
op
set plot_high = $curplot

* Transient from the static 0x7F state
tran 1n 1.2u 0 1n
linearize

* Settling time of each node after each edge, the last time that it leaves
* its 1 % band, interpolated between samples. The edges are at samples 100
* and 700.
let window_up = vector(600)
let window_down = vector(501)
let settle_worst = 0
let slowest = 0
foreach bank end_in mid end_out
  foreach bit 0 1 2 3 4 5 6 7
    foreach node gate_upper gate_lower top mid
      foreach line red full
        let wave = v(x{$line}.x{$bank}.xbit{$bit}_{$node})
        let low_final = wave[0]
        let high_final = {$plot_high}.v(x{$line}.x{$bank}.xbit{$bit}_{$node})
        let step = abs(high_final - low_final)
        let error_up = abs(wave[100,699] - high_final)/step
        let last = vecmax((error_up gt 0.01)*window_up)
        let ahead = error_up[last]
        let behind = error_up[last + 1]
        let time_up = (last + (ahead - 0.01)/(ahead - behind))
        let error_down = abs(wave[700,1200] - low_final)/step
        let last = vecmax((error_down gt 0.01)*window_down)
        let ahead = error_down[last]
        let behind = error_down[last + 1]
        let time_down = (last + (ahead - 0.01)/(ahead - behind))
        let {$line}_up = time_up
        let {$line}_down = time_down
      end
      let up = 100*abs(red_up - full_up)/full_up
      let down = 100*abs(red_down - full_down)/full_down
      let node_err = (up + down + abs(up - down))/2
      let node_time = (full_up + full_down + abs(full_up - full_down))/2
      let settle_worst = (settle_worst + node_err + abs(settle_worst - node_err))/2
      let slowest = (slowest + node_time + abs(slowest - node_time))/2
    end
  end
end
echo "settle_err_pct = $&settle_worst"
echo "settle_full_ns = $&slowest"
rusage totiter
.endc
.end
