Vernier two-tone intermodulation, all-on and all-off
.include $ROOT/spice/vernier.spice
.include $ROOT/benches/word_drive.spice
.param word=0

* Two tones, each tone_dbm available from 50 ohm (0.632 V open-circuit peak at 0 dBm)
.param tone_dbm=0
vtone1 src1 0 dc 0 sin(0 {sqrt(0.4*pwr(10, tone_dbm/10))} 2.09G)
vtone2 src src1 dc 0 sin(0 {sqrt(0.4*pwr(10, tone_dbm/10))} 2.11G)
rsource src rf_in 50
rload rf_out 0 50

xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh 0 vernier
xword b0 b1 b2 b3 b4 b5 b6 b7 0 word_drive
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Hold every step at the 10 ps ceiling. The truncation-error control would
* otherwise vary the step, and uneven sampling lays a comb on the product bins
* far above the real products. The reduction refuses a record whose steps differ.
* KLU halves the time on the banks' resistor meshes. Trapezoidal integration:
* with gear, a typ run on the present netlists cut the step to an eighth at
* two to four moments a run (Newton failed there, with 10 to 100 iterations
* allowed alike), and the record was refused (doc/failures.rst, F-43).
.options trtol=1e6 klu method=trap

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save rf_out rf_in src
+ xdut.xend_in.xbit0_top xdut.xend_in.xbit0_mid xdut.xend_in.xbit0_gate_upper xdut.xend_in.xbit0_gate_lower
+ xdut.xend_in.xbit1_top xdut.xend_in.xbit1_mid xdut.xend_in.xbit1_gate_upper xdut.xend_in.xbit1_gate_lower
+ xdut.xend_in.xbit2_top xdut.xend_in.xbit2_mid xdut.xend_in.xbit2_gate_upper xdut.xend_in.xbit2_gate_lower
+ xdut.xend_in.xbit3_top xdut.xend_in.xbit3_mid xdut.xend_in.xbit3_gate_upper xdut.xend_in.xbit3_gate_lower
+ xdut.xend_in.xbit4_top xdut.xend_in.xbit4_mid xdut.xend_in.xbit4_gate_upper xdut.xend_in.xbit4_gate_lower
+ xdut.xend_in.xbit5_top xdut.xend_in.xbit5_mid xdut.xend_in.xbit5_gate_upper xdut.xend_in.xbit5_gate_lower
+ xdut.xend_in.xbit6_top xdut.xend_in.xbit6_mid xdut.xend_in.xbit6_gate_upper xdut.xend_in.xbit6_gate_lower
+ xdut.xend_in.xbit7_top xdut.xend_in.xbit7_mid xdut.xend_in.xbit7_gate_upper xdut.xend_in.xbit7_gate_lower

* Run both end states
foreach code 0 255
  alterparam word = $code
  if $code = 0
    set state = off
  else
    set state = on
  end
  reset
  tran 10p 120n 0 10p
  wrdata iip3_{$state}.txt v(rf_out) v(rf_in) v(src)


  * Peak stress on the port-end bank, worst over the probed bits
  let vds_upper = 0
  let vds_lower = 0
  let vgs_upper = 0
  let junction = 10
  foreach bit 0 1 2 3 4 5 6 7
    let top = v(xdut.xend_in.xbit{$bit}_top)
    let mid = v(xdut.xend_in.xbit{$bit}_mid)
    let gu = v(xdut.xend_in.xbit{$bit}_gate_upper)
    let peak = vecmax(abs(top - mid))
    let vds_upper = (vds_upper + peak + abs(vds_upper - peak))/2
    let peak = vecmax(abs(mid))
    let vds_lower = (vds_lower + peak + abs(vds_lower - peak))/2
    let peak = vecmax(abs(gu - mid))
    let vgs_upper = (vgs_upper + peak + abs(vgs_upper - peak))/2
    let low = vecmin(top)
    let junction = (junction + low - abs(junction - low))/2
    let low = vecmin(mid)
    let junction = (junction + low - abs(junction - low))/2
  end
  let port = vecmax(abs(v(rf_in)))
  echo "peak_vds_upper_{$state}_v = $&vds_upper"
  echo "peak_vds_lower_{$state}_v = $&vds_lower"
  echo "peak_vgs_upper_{$state}_v = $&vgs_upper"
  echo "min_channel_{$state}_v = $&junction"
  echo "peak_port_{$state}_v = $&port"
end
.endc
.end
