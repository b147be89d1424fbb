Vernier whole-circuit function with the calibration map
.include $ROOT/spice/vernier.spice

* Supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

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
xbuf0 b0 m0 vdd 0 sg13g2_buf_2
xbuf1 b1 m1 vdd 0 sg13g2_buf_2
xbuf2 b2 m2 vdd 0 sg13g2_buf_2
xbuf3 b3 m3 vdd 0 sg13g2_buf_2
xbuf4 b4 m4 vdd 0 sg13g2_buf_2
xbuf5 b5 m5 vdd 0 sg13g2_buf_2
xbuf6 b6 m6 vdd 0 sg13g2_buf_2
xbuf7 b7 m7 vdd 0 sg13g2_buf_2
cwire_b0 b0 0 20f
cwire_b1 b1 0 20f
cwire_b2 b2 0 20f
cwire_b3 b3 0 20f
cwire_b4 b4 0 20f
cwire_b5 b5 0 20f
cwire_b6 b6 0 20f
cwire_b7 b7 0 20f

* Line between a 50 ohm source and a 50 ohm load, -10 dBm available
vtone tone 0 dc 0 sin(0 0.2 2.1G)
rsource tone rf_in 50
rload rf_out 0 50
xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh 0 vernier

* The shifters dominate every time point and truncation error holds the step
* near 7 ps at reltol 1e-4. A tenfold looser reltol doubles the step, and the
* phase differences that this run reads are far coarser than that tolerance.
.options reltol=1e-3

.control
set num_threads=1
save rf_out b0 b1 b2 b3 b4 b5 b6 b7
tran 20p 720n 0 20p
wrdata function.txt v(rf_out) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
.endc
.end
