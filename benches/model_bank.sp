Bank one-ports for the real-number model

* Banks under test, each its own port
xend rf_end g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 0 bank_end
xmid rf_mid g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 0 bank_mid
vport1 rf_end 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_mid 0 dc 0 ac 1 portnum 2 z0 50

* Supplies, only to read the line levels
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* Gate and channel lines at their static levels, stepped by alter
vg0 g0 0 dc 0
vg1 g1 0 dc 0
vg2 g2 0 dc 0
vg3 g3 0 dc 0
vg4 g4 0 dc 0
vg5 g5 0 dc 0
vg6 g6 0 dc 0
vg7 g7 0 dc 0
vc0 c0 0 dc {vdd}
vc1 c1 0 dc {vdd}
vc2 c2 0 dc {vdd}
vc3 c3 0 dc {vdd}
vc4 c4 0 dc {vdd}
vc5 c5 0 dc {vdd}
vc6 c6 0 dc {vdd}
vc7 c7 0 dc {vdd}

.control
set num_threads=1

* Read both line levels into the constant plot
op
let supply = v(vdd)
let high = v(vddh)
set supply_volts = "$&supply"
set high_volts = "$&high"
destroy all
setplot const
let supply = $supply_volts
let high = $high_volts

* All bits off, then each bit alone on
let state = -1
while state < 8
  let bit = 0
  while bit < 8
    if bit = state
      alter vg{$&bit} dc = $&high
      alter vc{$&bit} dc = 0
    else
      alter vg{$&bit} dc = 0
      alter vc{$&bit} dc = $&supply
    end
    let bit = bit + 1
  end
  sp lin 13 1.8G 2.4G
  let Rbase = 50
  if state < 0
    wrs2p bank_off.s2p
  else
    wrs2p bank_bit{$&state}.s2p
  end
  destroy all
  let state = state + 1
end
.endc
.end
