Coil with a known Q for the model tests

* 3.0 nH with Q 15 at 2.1 GHz: r = 2*pi*2.1G*3.0n/15, and 20 fF at each end
vport1 a 0 dc 0 ac 1 portnum 1 z0 50
vport2 b 0 dc 0 ac 1 portnum 2 z0 50
lcoil a mid 3.0n
rcoil mid b 2.638937829015
ca a 0 20f
cb b 0 20f
.csparam Rbase=50

.control
set num_threads=1
sp lin 13 1.8G 2.4G
wrs2p model_coil.s2p
.endc

.end
