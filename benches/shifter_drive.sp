Shifter drive into three banks

* Supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Bank word bit from the kit buffer, 200 ps edges at its input
vbit bit 0 pwl(0 0 20n 0 20.2n {vdd} 520n {vdd} 520.2n 0)
xbuf d bit vdd 0 sg13g2_buf_2

* Shifter into the MSB load (gate 20k, channel 25k)
xmsb d g c vdd vddh 0 shifter
xgload g 0 gate_line r_len=6.1u
xcload c 0 channel_line r_len=7.63u

* Shifter into a 10k load, which draws the most current 10 ns after the edge
xlow d gl cl vdd vddh 0 shifter
xglload gl 0 gate_line r_len=3.0u
xclload cl 0 channel_line r_len=3.0u

* Shifter with both pull-downs at half strength, to show the latch margin
xhalf d gh ch vdd vddh 0 shifter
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
save d g c gl cl gh ch vdd vddh

* Halve the pull-downs of one shifter
* A latch that still follows d with half its pull-down current has at least twice what it needs.
alter @n.xhalf.xmn4.nsg13_hv_nmos[mult] = 0.5
alter @n.xhalf.xmn5.nsg13_hv_nmos[mult] = 0.5

let pulldown_scale = @n.xhalf.xmn4.nsg13_hv_nmos[mult]
print pulldown_scale

tran 20p 1020n 0 100p
let vdd_level = vecmax(v(vdd))
let vddh_level = vecmax(v(vddh))
let half_vdd = vdd_level/2
let half_vddh = vddh_level/2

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
let t_on_10 = t_on + 10n
let t_off_10 = t_off + 10n
meas tran g_on_v find v(g) at=500n
meas tran g_off_v find v(g) at=1000n
meas tran c_on_v find v(c) at=500n
meas tran c_off_v find v(c) at=1000n
meas tran gl_on_v find v(gl) at=500n
meas tran gl_off_v find v(gl) at=1000n
meas tran cl_on_v find v(cl) at=500n
meas tran cl_off_v find v(cl) at=1000n

* Line errors 10 ns after each d edge
meas tran g_10_on find v(g) at=t_on_10
meas tran g_10_off find v(g) at=t_off_10
meas tran c_10_on find v(c) at=t_on_10
meas tran c_10_off find v(c) at=t_off_10
meas tran gl_10_on find v(gl) at=t_on_10
meas tran gl_10_off find v(gl) at=t_off_10
meas tran cl_10_on find v(cl) at=t_on_10
meas tran cl_10_off find v(cl) at=t_off_10
let g_err_pct = 100*max(abs(g_10_on-g_on_v), abs(g_10_off-g_off_v))/abs(g_on_v-g_off_v)
let c_err_pct = 100*max(abs(c_10_on-c_on_v), abs(c_10_off-c_off_v))/abs(c_on_v-c_off_v)
let gl_err_pct = 100*max(abs(gl_10_on-gl_on_v), abs(gl_10_off-gl_off_v))/abs(gl_on_v-gl_off_v)
let cl_err_pct = 100*max(abs(cl_10_on-cl_on_v), abs(cl_10_off-cl_off_v))/abs(cl_on_v-cl_off_v)
let line_err_pct = max(max(g_err_pct, c_err_pct), max(gl_err_pct, cl_err_pct))
print g_err_pct c_err_pct gl_err_pct cl_err_pct line_err_pct

* Settling time to 1% after each d edge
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
print g_settle_ns c_settle_ns

* Half-strength latch must still follow d
meas tran gh_on_v find v(gh) at=500n
meas tran gh_off_v find v(gh) at=1000n
let half_flip_ok = (gh_on_v gt 0.9*vddh_level) and (gh_off_v lt 0.1*vddh_level)
print half_flip_ok
.endc

.end
