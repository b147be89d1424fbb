Capacitor bank settling on its own switch nodes

* Bank under test, chosen by settle_on_mid from the configuration's include
.if (settle_on_mid == 1)
xdut rf g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 0 bank_mid
.else
xdut rf g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 0 bank_end
.endif
rport rf 0 50

* Supplies as the shifters see them
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Shifter outputs for bank word 0x7F, 0x80 at 100 ns, 0x7F again at 700 ns
* The dc value of each source is its 0x80 level, for the op of that state.
vg0 gs0 0 dc 0 pwl(0 {vddh} 100n {vddh} 102n 0 700n 0 702n {vddh})
vc0 cs0 0 dc {vdd} pwl(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0)
vg1 gs1 0 dc 0 pwl(0 {vddh} 100n {vddh} 102n 0 700n 0 702n {vddh})
vc1 cs1 0 dc {vdd} pwl(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0)
vg2 gs2 0 dc 0 pwl(0 {vddh} 100n {vddh} 102n 0 700n 0 702n {vddh})
vc2 cs2 0 dc {vdd} pwl(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0)
vg3 gs3 0 dc 0 pwl(0 {vddh} 100n {vddh} 102n 0 700n 0 702n {vddh})
vc3 cs3 0 dc {vdd} pwl(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0)
vg4 gs4 0 dc 0 pwl(0 {vddh} 100n {vddh} 102n 0 700n 0 702n {vddh})
vc4 cs4 0 dc {vdd} pwl(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0)
vg5 gs5 0 dc 0 pwl(0 {vddh} 100n {vddh} 102n 0 700n 0 702n {vddh})
vc5 cs5 0 dc {vdd} pwl(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0)
vg6 gs6 0 dc 0 pwl(0 {vddh} 100n {vddh} 102n 0 700n 0 702n {vddh})
vc6 cs6 0 dc {vdd} pwl(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0)
vg7 gs7 0 dc {vddh} pwl(0 0 100n 0 102n {vddh} 700n {vddh} 702n 0)
vc7 cs7 0 dc 0 pwl(0 {vdd} 100n {vdd} 102n 0 700n 0 702n {vdd})

* Shifter output resistance and control wiring
* The shifter's last stages (build/xschem/shifter.spice at typ) measure 290 ohm
* (g high), 230 ohm (g low), 280 ohm (c low) and 360 ohm (c high) with 10 mV
* across them. Each line takes the larger of its two, and the 120 fF of
* control wiring that spice/vernier.spice carries.
rg0 gs0 g0 300
rc0 cs0 c0 360
rg1 gs1 g1 300
rc1 cs1 c1 360
rg2 gs2 g2 300
rc2 cs2 c2 360
rg3 gs3 g3 300
rc3 cs3 c3 360
rg4 gs4 g4 300
rc4 cs4 c4 360
rg5 gs5 g5 300
rc5 cs5 c5 360
rg6 gs6 g6 300
rc6 cs6 c6 360
rg7 gs7 g7 300
rc7 cs7 c7 360
cwire_g0 g0 0 120f
cwire_c0 c0 0 120f
cwire_g1 g1 0 120f
cwire_c1 c1 0 120f
cwire_g2 g2 0 120f
cwire_c2 c2 0 120f
cwire_g3 g3 0 120f
cwire_c3 c3 0 120f
cwire_g4 g4 0 120f
cwire_c4 c4 0 120f
cwire_g5 g5 0 120f
cwire_c5 c5 0 120f
cwire_g6 g6 0 120f
cwire_c6 c6 0 120f
cwire_g7 g7 0 120f
cwire_c7 c7 0 120f

* KLU factors the bank's resistor mesh, as in the vernier's settle deck,
* where it cut the run from 59 to 20 s
.options klu

.control
set num_threads=1
save vdd vddh
save xdut.xbit0.gate_upper xdut.xbit0.gate_lower xdut.xbit0.top xdut.xbit0.mid
save xdut.xbit1.gate_upper xdut.xbit1.gate_lower xdut.xbit1.top xdut.xbit1.mid
save xdut.xbit2.gate_upper xdut.xbit2.gate_lower xdut.xbit2.top xdut.xbit2.mid
save xdut.xbit3.gate_upper xdut.xbit3.gate_lower xdut.xbit3.top xdut.xbit3.mid
save xdut.xbit4.gate_upper xdut.xbit4.gate_lower xdut.xbit4.top xdut.xbit4.mid
save xdut.xbit5.gate_upper xdut.xbit5.gate_lower xdut.xbit5.top xdut.xbit5.mid
save xdut.xbit6.gate_upper xdut.xbit6.gate_lower xdut.xbit6.top xdut.xbit6.mid
save xdut.xbit7.gate_upper xdut.xbit7.gate_lower xdut.xbit7.top xdut.xbit7.mid

* Final values of 0x80 from its own operating point
op
set op_plot = $curplot
let vdd_level = v(vdd)
let vddh_level = v(vddh)
let final80 = vector(32)
let i = 0
foreach node xdut.xbit0.gate_upper xdut.xbit0.gate_lower xdut.xbit0.top xdut.xbit0.mid xdut.xbit1.gate_upper xdut.xbit1.gate_lower xdut.xbit1.top xdut.xbit1.mid xdut.xbit2.gate_upper xdut.xbit2.gate_lower xdut.xbit2.top xdut.xbit2.mid xdut.xbit3.gate_upper xdut.xbit3.gate_lower xdut.xbit3.top xdut.xbit3.mid xdut.xbit4.gate_upper xdut.xbit4.gate_lower xdut.xbit4.top xdut.xbit4.mid xdut.xbit5.gate_upper xdut.xbit5.gate_lower xdut.xbit5.top xdut.xbit5.mid xdut.xbit6.gate_upper xdut.xbit6.gate_lower xdut.xbit6.top xdut.xbit6.mid xdut.xbit7.gate_upper xdut.xbit7.gate_lower xdut.xbit7.top xdut.xbit7.mid
  let final80[i] = v($node)
  let i = i + 1
end

* Transient from 0x7F, whose initial operating point gives its final values
* Samples are 0.5 ns apart: edges at 200 and 1400, errors read at 1200 and 2400.
tran 0.5n 1.2u 0 0.5n
linearize
let window_up = vector(1200)
let window_down = vector(1001)
let err_worst = 0
let time_worst = 0
let offset_worst = 0
let i = 0
foreach node xdut.xbit0.gate_upper xdut.xbit0.gate_lower xdut.xbit0.top xdut.xbit0.mid xdut.xbit1.gate_upper xdut.xbit1.gate_lower xdut.xbit1.top xdut.xbit1.mid xdut.xbit2.gate_upper xdut.xbit2.gate_lower xdut.xbit2.top xdut.xbit2.mid xdut.xbit3.gate_upper xdut.xbit3.gate_lower xdut.xbit3.top xdut.xbit3.mid xdut.xbit4.gate_upper xdut.xbit4.gate_lower xdut.xbit4.top xdut.xbit4.mid xdut.xbit5.gate_upper xdut.xbit5.gate_lower xdut.xbit5.top xdut.xbit5.mid xdut.xbit6.gate_upper xdut.xbit6.gate_lower xdut.xbit6.top xdut.xbit6.mid xdut.xbit7.gate_upper xdut.xbit7.gate_lower xdut.xbit7.top xdut.xbit7.mid
  let wave = v($node)
  let bit = floor(i/4)
  let gate = (i - 4*bit) lt 2
  let on7f = bit lt 7
  let on80 = bit eq 7
  let level7f = gate*on7f*{$op_plot}.vddh_level + (1 - gate)*(1 - on7f)*{$op_plot}.vdd_level
  let level80 = gate*on80*{$op_plot}.vddh_level + (1 - gate)*(1 - on80)*{$op_plot}.vdd_level
  let final7f = wave[0]
  let final = {$op_plot}.final80[i]
  let step = abs(final - final7f)
  let err_up = 100*abs(wave[1200] - final)/step
  let err_down = 100*abs(wave[2400] - final7f)/step
  let err = (err_up + err_down + abs(err_up - err_down))/2
  let err_worst = (err_worst + err + abs(err_worst - err))/2

  * Last sample outside the 1 % band after each edge
  let out_up = (abs(wave[200,1399] - final)/step) gt 0.01
  let out_down = (abs(wave[1400,2400] - final7f)/step) gt 0.01
  let last_up = vecmax(out_up*window_up) + 1
  let last_down = vecmax(out_down*window_down) + 1
  let settle = 0.5*(last_up + last_down + abs(last_up - last_down))/2
  let time_worst = (time_worst + settle + abs(time_worst - settle))/2

  * Static offset of each state from its line's driven level
  let line_step = abs(level80 - level7f)
  let offset7f = 100*abs(final7f - level7f)/line_step
  let offset80 = 100*abs(final - level80)/line_step
  let offset = (offset7f + offset80 + abs(offset7f - offset80))/2
  let offset_worst = (offset_worst + offset + abs(offset_worst - offset))/2
  let i = i + 1
end
echo "settle_err_pct = $&err_worst"
echo "settle_time_ns = $&time_worst"
echo "settle_offset_pct = $&offset_worst"
.endc
.end
