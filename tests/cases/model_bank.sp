Ideal banks for the model tests

* End bank at port 1: 500 fF fixed, bit k is 4 fF * 2^k through its switch
* Middle bank at port 2: 1000 fF fixed, bit k is 8 fF * 2^k
* A switch is 2 ohm (end) or 1 ohm (middle) on and 1 Tohm off.
vport1 end 0 dc 0 ac 1 portnum 1 z0 50
vport2 mid 0 dc 0 ac 1 portnum 2 z0 50
cfix_end end 0 500f
cfix_mid mid 0 1000f
cend0 end e0 4f
cend1 end e1 8f
cend2 end e2 16f
cend3 end e3 32f
cend4 end e4 64f
cend5 end e5 128f
cend6 end e6 256f
cend7 end e7 512f
rend0 e0 0 1e12
rend1 e1 0 1e12
rend2 e2 0 1e12
rend3 e3 0 1e12
rend4 e4 0 1e12
rend5 e5 0 1e12
rend6 e6 0 1e12
rend7 e7 0 1e12
cmid0 mid m0 8f
cmid1 mid m1 16f
cmid2 mid m2 32f
cmid3 mid m3 64f
cmid4 mid m4 128f
cmid5 mid m5 256f
cmid6 mid m6 512f
cmid7 mid m7 1024f
rmid0 m0 0 1e12
rmid1 m1 0 1e12
rmid2 m2 0 1e12
rmid3 m3 0 1e12
rmid4 m4 0 1e12
rmid5 m5 0 1e12
rmid6 m6 0 1e12
rmid7 m7 0 1e12
.csparam Rbase=50

.control
set num_threads=1

* All bits off, then each bit alone on
sp lin 13 1.8G 2.4G
wrs2p model_bank_off.s2p
foreach k 0 1 2 3 4 5 6 7
  alter rend{$k} = 2
  alter rmid{$k} = 1
  sp lin 13 1.8G 2.4G
  wrs2p model_bank_bit{$k}.s2p
  alter rend{$k} = 1e12
  alter rmid{$k} = 1e12
end
.endc

.end
