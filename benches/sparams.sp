Vernier S-parameters over every bank state
.include $ROOT/spice/vernier.spice

xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh 0 vernier
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* Every bank state in turn
.include $ROOT/benches/sparams_states.spice
.end
