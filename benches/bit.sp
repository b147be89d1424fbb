Bank bit cells and bank capacitance at 2.1 GHz

* Bank word, one parameter per bit
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
.param acrf=1 acg=0 acc=0

* Banks under test
xend rf_end g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 0 bank_end
xmid rf_mid g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 0 bank_mid

* 50 ohm port at each bank
vrf_end drv_end 0 dc 0 ac {acrf}
rrf_end drv_end rf_end 50
vrf_mid drv_mid 0 dc 0 ac {acrf}
rrf_mid drv_mid rf_mid 50

* Gate and channel lines, driven through 100 ohm
vg0 gs0 0 dc {b0*vddh} ac {acg}
vg1 gs1 0 dc {b1*vddh} ac {acg}
vg2 gs2 0 dc {b2*vddh} ac {acg}
vg3 gs3 0 dc {b3*vddh} ac {acg}
vg4 gs4 0 dc {b4*vddh} ac {acg}
vg5 gs5 0 dc {b5*vddh} ac {acg}
vg6 gs6 0 dc {b6*vddh} ac {acg}
vg7 gs7 0 dc {b7*vddh} ac {acg}
rg0 gs0 g0 100
rg1 gs1 g1 100
rg2 gs2 g2 100
rg3 gs3 g3 100
rg4 gs4 g4 100
rg5 gs5 g5 100
rg6 gs6 g6 100
rg7 gs7 g7 100
vc0 cs0 0 dc {(1-b0)*vdd} ac {acc}
vc1 cs1 0 dc {(1-b1)*vdd} ac {acc}
vc2 cs2 0 dc {(1-b2)*vdd} ac {acc}
vc3 cs3 0 dc {(1-b3)*vdd} ac {acc}
vc4 cs4 0 dc {(1-b4)*vdd} ac {acc}
vc5 cs5 0 dc {(1-b5)*vdd} ac {acc}
vc6 cs6 0 dc {(1-b6)*vdd} ac {acc}
vc7 cs7 0 dc {(1-b7)*vdd} ac {acc}
rc0 cs0 c0 100
rc1 cs1 c1 100
rc2 cs2 c2 100
rc3 cs3 c3 100
rc4 cs4 c4 100
rc5 cs5 c5 100
rc6 cs6 c6 100
rc7 cs7 c7 100

.control
set num_threads=1

* All bits off, then all on
* Off-state swings are in percent of the port swing, worst bit.
echo "bit bench: all off"
ac lin 1 2.1e9 2.1e9
set plot_off = $curplot
foreach bank end mid
  let y_{$bank} = (v(drv_{$bank})-v(rf_{$bank}))/50/v(rf_{$bank})
  foreach k 0 1 2 3 4 5 6 7
    let h_{$bank}_{$k} = v(x{$bank}.xbit{$k}_top)/v(rf_{$bank})
  end
  let c = imag(y_{$bank})/(2*pi*2.1e9)*1e15
  let q = imag(y_{$bank})/real(y_{$bank})
  let top_swing = 0
  let upper_vgs = 0
  foreach k 0 1 2 3 4 5 6 7
    let a = abs(v(x{$bank}.xbit{$k}_top)/v(rf_{$bank}))*100
    let top_swing = (a+top_swing+abs(a-top_swing))/2
    let a = abs((v(x{$bank}.xbit{$k}_gate_upper)-v(x{$bank}.xbit{$k}_mid))/v(rf_{$bank}))*100
    let upper_vgs = (a+upper_vgs+abs(a-upper_vgs))/2
  end
  echo "{$bank}_off_top_swing_pct = $&top_swing"
  echo "{$bank}_off_upper_vgs_swing_pct = $&upper_vgs"
  echo "{$bank}_off_ff = $&c"
  echo "{$bank}_off_q = $&q"
end

echo "bit bench: all on"
foreach k 0 1 2 3 4 5 6 7
  alterparam b{$k}=1
end
reset
ac lin 1 2.1e9 2.1e9
set plot_on = $curplot
foreach bank end mid
  let y_{$bank} = (v(drv_{$bank})-v(rf_{$bank}))/50/v(rf_{$bank})
  foreach k 0 1 2 3 4 5 6 7
    let h_{$bank}_{$k} = v(x{$bank}.xbit{$k}_top)/v(rf_{$bank})
  end
  let c = imag(y_{$bank})/(2*pi*2.1e9)*1e15
  let q = imag(y_{$bank})/real(y_{$bank})
  echo "{$bank}_on_ff = $&c"
  echo "{$bank}_on_q = $&q"
end

* One bit on at a time
* The top node splits each bit from the port through Ct alone, so the
* ratio of top to port voltage in both states gives Ct and both admittances.
foreach k 0 1 2 3 4 5 6 7
  foreach j 0 1 2 3 4 5 6 7
    alterparam b{$j}=0
  end
  alterparam b{$k}=1
  reset
  echo "bit bench: bit $k on"
  ac lin 1 2.1e9 2.1e9
  foreach bank end mid
    let hon = {$plot_on}.h_{$bank}_{$k}
    let hoff = {$plot_off}.h_{$bank}_{$k}
    let dy = (v(drv_{$bank})-v(rf_{$bank}))/50/v(rf_{$bank}) - {$plot_off}.y_{$bank}
    let yct = dy/(hoff-hon)
    let yon = (1-hon)*yct
    let yoff = (1-hoff)*yct
    let step = imag(dy)/(2*pi*2.1e9)*1e15
    let con = imag(yon)/(2*pi*2.1e9)*1e15
    let coff = imag(yoff)/(2*pi*2.1e9)*1e15
    let q = imag(yon)/real(yon)
    let rs = real(1/yon)
    let ratio = con/coff
    if $k = 0
      let lsb_{$bank} = step
      set plot_lsb = $curplot
    end
    let weight = step/{$plot_lsb}.lsb_{$bank}

    * Carry overlap: the bits below and one LSB, less this bit
    set plot_bit = $curplot
    setplot const
    let step = {$plot_bit}.step
    if $k = 0
      let unit_{$bank} = step
      let below_{$bank} = 0
    end
    if $k gt 4
      let overlap_{$bank}_{$k} = (below_{$bank} + unit_{$bank} - step)/unit_{$bank}
    end
    let below_{$bank} = below_{$bank} + step
    setplot $plot_bit
    echo "{$bank}_b{$k}_step_ff = $&step"
    echo "{$bank}_b{$k}_con_ff = $&con"
    echo "{$bank}_b{$k}_coff_ff = $&coff"
    echo "{$bank}_b{$k}_q = $&q"
    echo "{$bank}_b{$k}_rs_ohm = $&rs"
    echo "{$bank}_b{$k}_ratio = $&ratio"
    echo "{$bank}_b{$k}_weight_lsb = $&weight"
  end
end

* Bias node time constants from the phase lag at 1 MHz, all off then all on
alterparam acrf=0
foreach state 0 1
  foreach k 0 1 2 3 4 5 6 7
    alterparam b{$k}=$state
  end
  alterparam acg=1
  alterparam acc=0
  reset
  echo "bit bench: gate nodes, state $state"
  ac lin 1 1e6 1e6
  set plot_gate_{$state} = $curplot
  foreach bank end mid
    foreach k 0 1 2 3 4 5 6 7
      let hu = v(x{$bank}.xbit{$k}_gate_upper)/v(g{$k})
      let hl = v(x{$bank}.xbit{$k}_gate_lower)/v(g{$k})
      let tu = -imag(hu)/real(hu)/(2*pi*1e6)*1e9
      let tl = -imag(hl)/real(hl)/(2*pi*1e6)*1e9
      let t_{$bank}_{$k} = (tu+tl+abs(tu-tl))/2
    end
  end
  alterparam acg=0
  alterparam acc=1
  reset
  echo "bit bench: channel nodes, state $state"
  ac lin 1 1e6 1e6
  set plot_channel_{$state} = $curplot
  foreach bank end mid
    foreach k 0 1 2 3 4 5 6 7
      let hu = v(x{$bank}.xbit{$k}_top)/v(c{$k})
      let hl = v(x{$bank}.xbit{$k}_mid)/v(c{$k})
      let tu = -imag(hu)/real(hu)/(2*pi*1e6)*1e9
      let tl = -imag(hl)/real(hl)/(2*pi*1e6)*1e9
      let t_{$bank}_{$k} = (tu+tl+abs(tu-tl))/2
    end
  end
end

* Report the slower state of each node group
foreach bank end mid
  foreach k 0 1 2 3 4 5 6 7
    let t0 = {$plot_gate_0}.t_{$bank}_{$k}
    let t1 = {$plot_gate_1}.t_{$bank}_{$k}
    let tg = (t0+t1+abs(t0-t1))/2
    let t0 = {$plot_channel_0}.t_{$bank}_{$k}
    let t1 = {$plot_channel_1}.t_{$bank}_{$k}
    let tc = (t0+t1+abs(t0-t1))/2
    echo "{$bank}_b{$k}_tau_gate_ns = $&tg"
    echo "{$bank}_b{$k}_tau_channel_ns = $&tc"
  end
end

* Carry overlaps of the line, in the three banks' bit-0 steps together
setplot const
let carry_min = 1e9
foreach k 5 6 7
  let end_overlap = overlap_end_{$k}
  let mid_overlap = overlap_mid_{$k}
  let line = (2*end_overlap*unit_end + mid_overlap*unit_mid)/(2*unit_end + unit_mid)
  echo "end_b{$k}_overlap_lsb = $&end_overlap"
  echo "mid_b{$k}_overlap_lsb = $&mid_overlap"
  echo "line_b{$k}_overlap_lsb = $&line"
  let carry_min = (carry_min + line - abs(carry_min - line))/2
end
echo "carry_overlap_lsb = $&carry_min"
.endc
.end
