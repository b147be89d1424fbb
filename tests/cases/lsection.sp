Ideal asymmetric L section

* Lossy series arm at port 1, shunt capacitor at port 2
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
rseries in mid 20
lseries mid out 3n
cout out 0 1.5p
.csparam Rbase=50

.control
set num_threads=1
sp lin 13 1.8G 2.4G
wrs2p lsection.s2p
.endc

.end
