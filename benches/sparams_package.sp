Vernier S-parameters over every bank state, in its package
.include $ROOT/spice/vernier.spice

* Ground lead: two bonds in parallel, lgnd and 0.05 ohm
.param lgnd=0.5n

xdut rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh vss vernier
vdd vdd_board 0 {vdd}
vddh vddh_board 0 {vddh}

* Package as in the function bench: one bond of 1 nH and 0.1 ohm on each
* supply. The ports and the bank word are referenced to the board, so the
* ground lead sits in every shunt arm's return.
lbond_vdd vdd_board vdd_wire 1n
rbond_vdd vdd_wire vdd 0.1
lbond_vddh vddh_board vddh_wire 1n
rbond_vddh vddh_wire vddh 0.1
lbond_vss vss vss_wire {lgnd}
rbond_vss vss_wire 0 0.05

* On-chip decoupling, kit MIM: 100 pF on vdd and 200 pF on vddh
xdecouple_vdd vdd vss cap_cmim w=258u l=258u
xdecouple_vddh vddh vss cap_cmim w=365u l=365u

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* Every bank state in turn
.include $ROOT/benches/sparams_states.spice
.end
