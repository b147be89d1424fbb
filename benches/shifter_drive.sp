Shifter drive into three banks

* Supplies, with a pair of its own for the shifter whose current is read
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdd_low vdd_low 0 {vdd}
vddh_low vddh_low 0 {vddh}

* Bank word bit from the kit buffer, 200 ps edges at its input
vbit bit 0 pwl(0 0 20n 0 20.2n {vdd} 520n {vdd} 520.2n 0)
xbuf d bit vdd 0 sg13g2_buf_2

* Shifter into the MSB load (gate 20k, channel 25k), through the MSB's
* rise resistor of spice/vernier.spice
xmsb d g c vdd vddh 0 g_rise shifter
xmsb_rise g_rise g 0 rhigh w=0.5e-6 l=2.4u m=3 b=0
xgload g 0 gate_line r_len=6.1u
xcload c 0 channel_line r_len=7.63u

* Shifter into a 10k load, the lightest, which draws the most current
xlow d gl cl vdd_low vddh_low 0 gl_rise shifter
xlow_rise gl_rise gl 0 rhigh w=0.5e-6 l=2.4u m=3 b=0
xglload gl 0 gate_line r_len=3.0u
xclload cl 0 channel_line r_len=3.0u

* Shifter with both pull-downs at half strength, to show the latch margin
xhalf d gh ch vdd vddh 0 gh_rise shifter
xhalf_rise gh_rise gh 0 rhigh w=0.5e-6 l=2.4u m=3 b=0
xghload gh 0 gate_line r_len=6.1u
xchload ch 0 channel_line r_len=7.63u

* Gate line: 120 fF of wire, and in each of three banks two rhigh into 1 pF
.subckt gate_line line vss r_len=6.1u
cwire line vss 120f
xr1 line n1 vss rhigh w=0.5u l={r_len}
xr2 line n2 vss rhigh w=0.5u l={r_len}
xr3 line n3 vss rhigh w=0.5u l={r_len}
xr4 line n4 vss rhigh w=0.5u l={r_len}
xr5 line n5 vss rhigh w=0.5u l={r_len}
xr6 line n6 vss rhigh w=0.5u l={r_len}
xc1 n1 vss cap_cmim w=25.8u l=25.8u
xc2 n2 vss cap_cmim w=25.8u l=25.8u
xc3 n3 vss cap_cmim w=25.8u l=25.8u
xc4 n4 vss cap_cmim w=25.8u l=25.8u
xc5 n5 vss cap_cmim w=25.8u l=25.8u
xc6 n6 vss cap_cmim w=25.8u l=25.8u
.ends gate_line

* Channel line: 120 fF of wire, and in each of three banks two rhigh into 1.2 pF
.subckt channel_line line vss r_len=7.63u
cwire line vss 120f
xr1 line n1 vss rhigh w=0.5u l={r_len}
xr2 line n2 vss rhigh w=0.5u l={r_len}
xr3 line n3 vss rhigh w=0.5u l={r_len}
xr4 line n4 vss rhigh w=0.5u l={r_len}
xr5 line n5 vss rhigh w=0.5u l={r_len}
xr6 line n6 vss rhigh w=0.5u l={r_len}
xc1 n1 vss cap_cmim w=28.2u l=28.2u
xc2 n2 vss cap_cmim w=28.2u l=28.2u
xc3 n3 vss cap_cmim w=28.2u l=28.2u
xc4 n4 vss cap_cmim w=28.2u l=28.2u
xc5 n5 vss cap_cmim w=28.2u l=28.2u
xc6 n6 vss cap_cmim w=28.2u l=28.2u
.ends channel_line

.control
set num_threads=1
save d g c gh vdd vddh xgload.n1 xcload.n1 vdd_low#branch vddh_low#branch

* Halve the pull-downs of one shifter
* A latch that still follows d with half its pull-down current has at least twice what it needs.
alter @n.xhalf.xmn4.nsg13_hv_nmos[mult] = 0.5
alter @n.xhalf.xmn5.nsg13_hv_nmos[mult] = 0.5

let pulldown_scale = @n.xhalf.xmn4.nsg13_hv_nmos[mult]
print pulldown_scale

tran 10p 1020n 0 50p
let vdd_level = vecmax(v(vdd))
let vddh_level = vecmax(v(vddh))
let half_vdd = vdd_level/2
let half_vddh = vddh_level/2
let ivdd_low = -i(vdd_low)
let ivddh_low = -i(vddh_low)

* Delays from d
meas tran t_dg_on trig v(d) val=half_vdd rise=1 targ v(g) val=half_vddh rise=1
meas tran t_dg_off trig v(d) val=half_vdd fall=1 targ v(g) val=half_vddh fall=1
meas tran t_dc_on trig v(d) val=half_vdd rise=1 targ v(c) val=half_vdd fall=1
meas tran t_dc_off trig v(d) val=half_vdd fall=1 targ v(c) val=half_vdd rise=1
let tpd_dg_on_ns = 1e9*t_dg_on
let tpd_dg_off_ns = 1e9*t_dg_off
let tpd_dc_on_ns = 1e9*t_dc_on
let tpd_dc_off_ns = 1e9*t_dc_off
print tpd_dg_on_ns tpd_dg_off_ns tpd_dc_on_ns tpd_dc_off_ns

* Finals at the end of each half
meas tran t_on when v(d)=half_vdd rise=1
meas tran t_off when v(d)=half_vdd fall=1
meas tran g_on_v find v(g) at=500n
meas tran g_off_v find v(g) at=1000n
meas tran c_on_v find v(c) at=500n
meas tran c_off_v find v(c) at=1000n
meas tran gb_on_v find v(xgload.n1) at=500n
meas tran gb_off_v find v(xgload.n1) at=1000n
meas tran cb_on_v find v(xcload.n1) at=500n
meas tran cb_off_v find v(xcload.n1) at=1000n

* Settling time to 1% after each d edge, line and MSB bank node
let g_band_on = 0.99*g_on_v + 0.01*g_off_v
let g_band_off = 0.01*g_on_v + 0.99*g_off_v
let c_band_on = 0.99*c_on_v + 0.01*c_off_v
let c_band_off = 0.01*c_on_v + 0.99*c_off_v
meas tran g_1pct_on when v(g)=g_band_on cross=last from=20n to=500n
meas tran g_1pct_off when v(g)=g_band_off cross=last from=520n to=1000n
meas tran c_1pct_on when v(c)=c_band_on cross=last from=20n to=500n
meas tran c_1pct_off when v(c)=c_band_off cross=last from=520n to=1000n
let g_settle_ns = 1e9*max(g_1pct_on-t_on, g_1pct_off-t_off)
let c_settle_ns = 1e9*max(c_1pct_on-t_on, c_1pct_off-t_off)
let gb_band_on = 0.99*gb_on_v + 0.01*gb_off_v
let gb_band_off = 0.01*gb_on_v + 0.99*gb_off_v
let cb_band_on = 0.99*cb_on_v + 0.01*cb_off_v
let cb_band_off = 0.01*cb_on_v + 0.99*cb_off_v
meas tran gb_1pct_on when v(xgload.n1)=gb_band_on cross=last from=20n to=500n
meas tran gb_1pct_off when v(xgload.n1)=gb_band_off cross=last from=520n to=1000n
meas tran cb_1pct_on when v(xcload.n1)=cb_band_on cross=last from=20n to=500n
meas tran cb_1pct_off when v(xcload.n1)=cb_band_off cross=last from=520n to=1000n
let gate_node_settle_ns = 1e9*max(gb_1pct_on-t_on, gb_1pct_off-t_off)
let channel_node_settle_ns = 1e9*max(cb_1pct_on-t_on, cb_1pct_off-t_off)
print g_settle_ns c_settle_ns gate_node_settle_ns channel_node_settle_ns

* Time from d until the MSB gate node of a bit that turns off is below 0.4 V
meas tran gb_cutoff when v(xgload.n1)=0.4 fall=1 from=520n
let gate_cutoff_ns = 1e9*(gb_cutoff - t_off)
print gate_cutoff_ns

* Supply current of the shifter into the lightest load, peak and charge for each d edge
meas tran ivddh_on_max max ivddh_low from=19n to=500n
meas tran ivddh_off_max max ivddh_low from=519n to=1000n
meas tran ivdd_on_max max ivdd_low from=19n to=500n
meas tran ivdd_off_max max ivdd_low from=519n to=1000n
meas tran qvddh_on integ ivddh_low from=19n to=500n
meas tran qvddh_off integ ivddh_low from=519n to=1000n
meas tran qvdd_on integ ivdd_low from=19n to=500n
meas tran qvdd_off integ ivdd_low from=519n to=1000n
let ivddh_peak_on_ma = 1e3*ivddh_on_max
let ivddh_peak_off_ma = 1e3*ivddh_off_max
let ivdd_peak_on_ma = 1e3*ivdd_on_max
let ivdd_peak_off_ma = 1e3*ivdd_off_max
let qvddh_on_pc = 1e12*qvddh_on
let qvddh_off_pc = 1e12*qvddh_off
let qvdd_on_pc = 1e12*qvdd_on
let qvdd_off_pc = 1e12*qvdd_off
print ivddh_peak_on_ma ivddh_peak_off_ma ivdd_peak_on_ma ivdd_peak_off_ma
print qvddh_on_pc qvddh_off_pc qvdd_on_pc qvdd_off_pc

* Half-strength latch must still follow d
meas tran gh_on_v find v(gh) at=500n
meas tran gh_off_v find v(gh) at=1000n
let half_flip_ok = (gh_on_v gt 0.9*vddh_level) and (gh_off_v lt 0.1*vddh_level)
print half_flip_ok
.endc

.end
