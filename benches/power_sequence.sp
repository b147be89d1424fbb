Shifter power sequence

* Supplies: vddh up alone, then vdd, then vddh down first and vdd last
vdd vdd 0 pwl(0 0 15u 0 25u {vdd} 48u {vdd} 58u 0)
vddh vddh 0 pwl(0 0 1u 0 11u {vddh} 37u {vddh} 47u 0)

* Bank bit from the kit buffer on vdd, set at 31 us and cleared at 34 us
vbit bit 0 pwl(0 0 31u 0 31.0002u {vdd} 34u {vdd} 34.0002u 0)
xbuf d bit vdd 0 sg13g2_buf_2

* Shifter into the MSB load
xshift d g c vdd vddh 0 shifter
xgload g 0 gate_line r_len=6.1u
xcload c 0 channel_line r_len=7.63u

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
save d g c vdd vddh vdd#branch vddh#branch
tran 1n 60u 0 20n
let ivdd = -vdd#branch
let ivddh = -vddh#branch
let vdd_level = vecmax(v(vdd))
let vddh_level = vecmax(v(vddh))

* Phase 1: vddh alone
meas tran g_por_v find v(g) at=14u
meas tran c_por_v find v(c) at=14u
meas tran i_ramp_peak max ivddh from=1u to=15u
meas tran i_por_static avg ivddh from=13u to=15u
let ivddh_ramp_peak_ua = 1e6*i_ramp_peak
let ivddh_por_static_ua = 1e6*i_por_static
let por_ok = (g_por_v gt 0.9*vddh_level) and (abs(c_por_v) lt 0.05)
print ivddh_ramp_peak_ua ivddh_por_static_ua por_ok

* Phase 2: vdd up with the bit cleared
meas tran g_off_v find v(g) at=30u
meas tran c_off_v find v(c) at=30u
meas tran i_vdd_ramp_peak max ivdd from=15u to=30u
meas tran i_vddh_rise_peak max ivddh from=15u to=30u
meas tran i_off_static avg ivddh from=28u to=30u
meas tran i_off_vdd_static avg ivdd from=28u to=30u
let ivdd_ramp_peak_ua = 1e6*i_vdd_ramp_peak
let ivddh_vdd_ramp_peak_ua = 1e6*i_vddh_rise_peak
let ivddh_off_static_ua = 1e6*i_off_static
let ivdd_off_static_ua = 1e6*i_off_vdd_static
let off_ok = (abs(g_off_v) lt 0.05) and (c_off_v gt 0.95*vdd_level)
print ivdd_ramp_peak_ua ivddh_vdd_ramp_peak_ua ivddh_off_static_ua ivdd_off_static_ua off_ok

* Phase 3: bit set, then cleared
meas tran g_on_v find v(g) at=33.9u
meas tran c_on_v find v(c) at=33.9u
meas tran i_on_static avg ivddh from=33u to=33.9u
meas tran i_on_vdd_static avg ivdd from=33u to=33.9u
meas tran g_clear_v find v(g) at=36.9u
meas tran c_clear_v find v(c) at=36.9u
let ivddh_on_static_ua = 1e6*i_on_static
let ivdd_on_static_ua = 1e6*i_on_vdd_static
let toggle_ok = (g_on_v gt 0.99*vddh_level) and (abs(c_on_v) lt 0.01) and (abs(g_clear_v) lt 0.03) and (c_clear_v gt 0.99*vdd_level)
print ivddh_on_static_ua ivdd_on_static_ua toggle_ok

* Phase 4: vddh down first, then vdd
meas tran g_down_v find v(g) at=47.9u
meas tran c_down_v find v(c) at=47.9u
meas tran g_final_v find v(g) at=60u
meas tran c_final_v find v(c) at=60u
meas tran i_down_peak max ivddh from=37u to=60u
meas tran i_down_vdd_peak max ivdd from=37u to=60u
let ivddh_down_peak_ua = 1e6*i_down_peak
let ivdd_down_peak_ua = 1e6*i_down_vdd_peak
print ivddh_down_peak_ua ivdd_down_peak_ua

* Lowest line voltages over the whole run
meas tran g_min_v min v(g) from=0 to=60u
meas tran c_min_v min v(c) from=0 to=60u
.endc

.end
