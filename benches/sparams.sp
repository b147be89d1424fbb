Vernier S-parameters over every bank state
.include $ROOT/spice/vernier.spice

xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh 0 vernier
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* Bank word sources, stepped by alter; each bit leaves through 1 kohm,
* about a kit buffer's output
vbit0 n0 0 dc 0
vbit1 n1 0 dc 0
vbit2 n2 0 dc 0
vbit3 n3 0 dc 0
vbit4 n4 0 dc 0
vbit5 n5 0 dc 0
vbit6 n6 0 dc 0
vbit7 n7 0 dc 0
rbit0 n0 b0 1k
rbit1 n1 b1 1k
rbit2 n2 b2 1k
rbit3 n3 b3 1k
rbit4 n4 b4 1k
rbit5 n5 b5 1k
rbit6 n6 b6 1k
rbit7 n7 b7 1k

* The shifter latches send almost every operating point into gmin stepping.
* The direct attempt fails on most states and costs 100 iterations when it
* does, so it is skipped (noopiter); a gmin factor of 300 starts the stepping
* at 3.3e-5 S, where its first step converges (doc/failures.rst, F-29).
.options noopiter gminfactor=300

.control
set num_threads=1

* Keep the logic level in the constant plot, where the loop's vectors live
op
let supply = v(vdd)
set supply_volts = "$&supply"
destroy all
setplot const
let supply = $supply_volts
let word = 0

* Sweep all 256 bank words
while word < 256
  let rest = word
  let bit = 0
  while bit < 8
    let level = supply*(rest - 2*floor(rest/2))
    alter vbit{$&bit} dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  sp lin 13 1.8G 2.4G
  let Rbase = 50
  set pad = ""
  if word < 100
    set pad = "0"
  end
  if word < 10
    set pad = "00"
  end
  wrs2p state_{$pad}{$&word}.s2p
  destroy all
  let word = word + 1
end
.endc
.end
