Vernier whole-circuit function with the calibration map
.include $ROOT/spice/vernier.spice

* Supplies on the board
vdd vdd_board 0 {vdd}
vddh vddh_board 0 {vddh}

* Package: one bond wire on each supply and two in parallel on vss, 1 nH
* and 0.1 ohm each. The RF ports and the logic are referenced to the board,
* so ground bounce on vss appears at rf_out.
lbond_vdd vdd_board vdd_wire 1n
rbond_vdd vdd_wire vdd 0.1
lbond_vddh vddh_board vddh_wire 1n
rbond_vddh vddh_wire vddh 0.1
lbond_vss vss vss_wire 0.5n
rbond_vss vss_wire 0 0.05

* On-chip decoupling, kit MIM: 100 pF on vdd and 200 pF on vddh
xdecouple_vdd vdd vss cap_cmim w=258u l=258u
xdecouple_vddh vddh vss cap_cmim w=365u l=365u

* Clock, 50 MHz, rising edges at 5 ns + k*20 ns
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* Reset, released on a falling clock edge
vrst rst_src 0 pwl(0 0 35n 0 35.1n {vdd})
rrst rst_src rst_n 50

* Phase words 0, 127, 0, 85, 63, 64, one every 120 ns, changed on falling clock edges
vp6 p6_src 0 pwl(0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 375n 0 375.1n {vdd} 495n {vdd} 495.1n 0 615n 0 615.1n {vdd})
vp5 p5_src 0 pwl(0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 495n 0 495.1n {vdd} 615n {vdd} 615.1n 0)
vp4 p4_src 0 pwl(0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 375n 0 375.1n {vdd} 615n {vdd} 615.1n 0)
vp3 p3_src 0 pwl(0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 495n 0 495.1n {vdd} 615n {vdd} 615.1n 0)
vp2 p2_src 0 pwl(0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 375n 0 375.1n {vdd} 615n {vdd} 615.1n 0)
vp1 p1_src 0 pwl(0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 495n 0 495.1n {vdd} 615n {vdd} 615.1n 0)
vp0 p0_src 0 pwl(0 0 135n 0 135.1n {vdd} 255n {vdd} 255.1n 0 375n 0 375.1n {vdd} 615n {vdd} 615.1n 0)
rp6 p6_src p6 50
rp5 p5_src p5 50
rp4 p4_src p4 50
rp3 p3_src p3 50
rp2 p2_src p2 50
rp1 p1_src p1 50
rp0 p0_src p0 50
rtrim trim_idle 0 50

* Map in Icarus between bridges; d_cosim and the bridges default to 1 ns delays
.model map_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
amap_in [clk rst_n p6 p5 p4 p3 p2 p1 p0 trim_idle
+ trim_idle trim_idle trim_idle trim_idle trim_idle trim_idle trim_idle
+ trim_idle trim_idle trim_idle trim_idle trim_idle trim_idle trim_idle trim_idle]
+ [d_clk d_rst_n d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_we
+ d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] map_adc
.model map_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vernier_map.vvp"] delay=300p
amap [d_clk d_rst_n d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_we
+ d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7] map_logic
.model map_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
amap_out [d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_b6 d_b7] [m0 m1 m2 m3 m4 m5 m6 m7] map_dac

* Kit buffers drive the bank word to the shifters
xbuf0 b0 m0 vdd vss sg13g2_buf_2
xbuf1 b1 m1 vdd vss sg13g2_buf_2
xbuf2 b2 m2 vdd vss sg13g2_buf_2
xbuf3 b3 m3 vdd vss sg13g2_buf_2
xbuf4 b4 m4 vdd vss sg13g2_buf_2
xbuf5 b5 m5 vdd vss sg13g2_buf_2
xbuf6 b6 m6 vdd vss sg13g2_buf_2
xbuf7 b7 m7 vdd vss sg13g2_buf_2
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

* The shifters dominate every time point. A tenfold looser reltol than the
* other benches' doubles the step, and the phase differences that this run
* reads are far coarser than that tolerance. KLU factors the matrix in about a
* fifth of SPARSE 1.3's time here.
.options reltol=1e-3 klu

.control
set num_threads=1
* The step ceiling sets the step. With the 20 ps ceiling of earlier runs,
* truncation error at slow_cold (under the trtol of 1 that the map's code
* model imposes) rejected point after point, and the run passed an hour.
* With trtol set back to 7 every corner stopped at 515 ns on "timestep too
* small", and with 2 slow_cold did (doc/failures.rst, F-30 and F-31). At 10 ps
* the default trtol rejects a few dozen points. Gear integration reads the
* line's phase long by about (w h)^2/3: over the first 260 ns at typ the span
* read 73.2 deg at a 20 ps ceiling, 71.7 at 10 ps, 71.3 at 5 ps and 71.2 at
* 4 ps, so at 10 ps it reads about 0.5 deg high.
save rf_out b0 b1 b2 b3 b4 b5 b6 b7 vss vdd vddh vdd_board vddh_board vddh#branch
save xdut.g0 xdut.g1 xdut.g2 xdut.g3 xdut.g4 xdut.g5 xdut.g6 xdut.g7
tran 20p 720n 0 10p
wrdata function.txt v(rf_out) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)

* Supply droop and ground bounce on chip over the whole run
let vdd_droop_mv = 1000*vecmax(abs(v(vdd) - v(vdd_board)))
let vddh_droop_mv = 1000*vecmax(abs(v(vddh) - v(vddh_board)))
let vss_bounce_mv = 1000*vecmax(abs(v(vss)))
print vdd_droop_mv vddh_droop_mv vss_bounce_mv

* Gate lines above on-chip vddh, the kick that switching adds
let gate_over_worst = -1e9
foreach k 0 1 2 3 4 5 6 7
  let over = 1000*vecmax(v(xdut.g{$k}) - v(vddh))
  echo "g{$k}_over_vddh_mv = $&over"
  let gate_over_worst = (gate_over_worst + over + abs(gate_over_worst - over))/2
end
echo "gate_over_vddh_mv = $&gate_over_worst"

* Charge and peak current from vddh for the midscale step, 63 to 64
meas tran midscale_charge integ vddh#branch from=615n to=720n
meas tran midscale_peak min vddh#branch from=615n to=720n
let vddh_midscale_pc = -1e12*midscale_charge
let vddh_midscale_peak_ma = -1e3*midscale_peak
print vddh_midscale_pc vddh_midscale_peak_ma
.endc
.end
