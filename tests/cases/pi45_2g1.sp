Ideal 45-degree pi section at 2.1 GHz alone

* Z0 50 ohm: L = Z0 sin(45 deg) / w, C = tan(22.5 deg) / (w Z0) in each shunt arm
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
cin in 0 6.278489137846e-13
lseries in out 2.679512845706e-09
cout out 0 6.278489137846e-13
.csparam Rbase=50

.control
set num_threads=1
sp lin 1 2.1G 2.1G
wrs2p pi45_2g1.s2p
.endc

.end
