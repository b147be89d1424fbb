Shifter power sequence

* Supplies: vddh up alone, then vdd, then vddh down first and vdd last
vdd vdd 0 pwl(0 0 15u 0 25u {vdd} 48u {vdd} 58u 0)
vddh vddh 0 pwl(0 0 1u 0 11u {vddh} 37u {vddh} 47u 0)

* Bank bit from the kit buffer on vdd, set at 31 us and cleared at 34 us
vbit bit 0 pwl(0 0 31u 0 31.0002u {vdd} 34u {vdd} 34.0002u 0)
xbuf d bit vdd 0 sg13g2_buf_2

* Shifter into the MSB load
xshift d g c vdd vddh 0 g_rise shifter
xshift_rise g_rise g 0 rhigh w=0.5e-6 l=2.4u m=3 b=0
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

* Mark every measure, so that one that finds nothing is caught below
set measures = ( g_por c_por vddh_por vdd_por g_off c_off g_on c_on g_clear c_clear )
set measures = ( $measures vddh_off vdd_off vddh_on vdd_on vddh_clear vdd_clear vddh_down vdd_down )
set measures = ( $measures vddh_peak vdd_peak g_min c_min )
foreach measure $measures
  let $measure = -1e30
end

* Phase 1: vddh alone
meas tran g_por find v(g) at=14u
meas tran c_por find v(c) at=14u
meas tran vddh_por avg ivddh from=13u to=15u
meas tran vdd_por avg ivdd from=13u to=15u

* Phase 2: vdd up with the bit cleared
meas tran g_off find v(g) at=30u
meas tran c_off find v(c) at=30u
meas tran vddh_off avg ivddh from=28u to=30u
meas tran vdd_off avg ivdd from=28u to=30u

* Phase 3: bit set, then cleared
meas tran g_on find v(g) at=33.9u
meas tran c_on find v(c) at=33.9u
meas tran vddh_on avg ivddh from=33u to=33.9u
meas tran vdd_on avg ivdd from=33u to=33.9u
meas tran g_clear find v(g) at=36.9u
meas tran c_clear find v(c) at=36.9u
meas tran vddh_clear avg ivddh from=36u to=36.9u
meas tran vdd_clear avg ivdd from=36u to=36.9u

* Phase 4: vddh down first, vdd still up
meas tran vddh_down avg ivddh from=47.2u to=47.9u
meas tran vdd_down avg ivdd from=47.2u to=47.9u

* Whole run: supply peaks and lowest line voltages
meas tran vddh_peak max ivddh from=0 to=60u
meas tran vdd_peak max ivdd from=0 to=60u
meas tran g_min min v(g) from=0 to=60u
meas tran c_min min v(c) from=0 to=60u

* Refuse to print figures that rest on a measure that found nothing
let missing = 0
foreach measure $measures
  if $measure < -1e29
    echo "error: measure $measure found nothing"
    let missing = missing + 1
  end
end

if missing = 0
  let por_gate_pct = 100*g_por/vddh_level
  let por_channel_v = c_por
  let iq_por_ua = 1e6*max(abs(vddh_por), abs(vdd_por))
  let static_vddh = max(max(abs(vddh_off), abs(vddh_on)), max(abs(vddh_clear), abs(vddh_down)))
  let static_vdd = max(max(abs(vdd_off), abs(vdd_on)), max(abs(vdd_clear), abs(vdd_down)))
  let iq_static_max_ua = 1e6*max(static_vddh, static_vdd)
  let off_gate_v = g_off
  let off_channel_v = c_off
  let on_gate_pct = 100*g_on/vddh_level
  let on_channel_v = c_on
  let clear_gate_v = g_clear
  let clear_channel_v = c_clear
  let ivddh_peak_ma = 1e3*vddh_peak
  let ivdd_peak_ma = 1e3*vdd_peak
  let line_min_v = min(g_min, c_min)
  echo "por_gate_pct = $&por_gate_pct"
  echo "por_channel_v = $&por_channel_v"
  echo "iq_por_ua = $&iq_por_ua"
  echo "iq_static_max_ua = $&iq_static_max_ua"
  echo "off_gate_v = $&off_gate_v"
  echo "off_channel_v = $&off_channel_v"
  echo "on_gate_pct = $&on_gate_pct"
  echo "on_channel_v = $&on_channel_v"
  echo "clear_gate_v = $&clear_gate_v"
  echo "clear_channel_v = $&clear_channel_v"
  echo "ivddh_peak_ma = $&ivddh_peak_ma"
  echo "ivdd_peak_ma = $&ivdd_peak_ma"
  echo "line_min_v = $&line_min_v"
end
.endc

.end
