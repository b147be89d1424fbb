Coil two-port for the real-number model

xcoil a b 0 coil
vport1 a 0 dc 0 ac 1 portnum 1 z0 50
vport2 b 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 13 1.8G 2.4G
let Rbase = 50
wrs2p coil.s2p
.endc
.end
