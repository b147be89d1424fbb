Ideal two-section line for the model tests

* The banks and coil of model_bank.sp and model_coil.sp, arranged as the
* vernier: end bank, coil, middle bank, coil, end bank
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50

* Coils
lin in xin 3.0n
rin xin mid 2.638937829015
cin_a in 0 20f
cin_b mid 0 20f
lout mid xout 3.0n
rout xout out 2.638937829015
cout_a mid 0 20f
cout_b out 0 20f

* Bank at in
cfix_in in 0 500f
cin0 in in0 4f
rin0 in0 0 1e12
cin1 in in1 8f
rin1 in1 0 1e12
cin2 in in2 16f
rin2 in2 0 1e12
cin3 in in3 32f
rin3 in3 0 1e12
cin4 in in4 64f
rin4 in4 0 1e12
cin5 in in5 128f
rin5 in5 0 1e12
cin6 in in6 256f
rin6 in6 0 1e12
cin7 in in7 512f
rin7 in7 0 1e12

* Bank at mid
cfix_mid mid 0 1000f
cmid0 mid mid0 8f
rmid0 mid0 0 1e12
cmid1 mid mid1 16f
rmid1 mid1 0 1e12
cmid2 mid mid2 32f
rmid2 mid2 0 1e12
cmid3 mid mid3 64f
rmid3 mid3 0 1e12
cmid4 mid mid4 128f
rmid4 mid4 0 1e12
cmid5 mid mid5 256f
rmid5 mid5 0 1e12
cmid6 mid mid6 512f
rmid6 mid6 0 1e12
cmid7 mid mid7 1024f
rmid7 mid7 0 1e12

* Bank at out
cfix_out out 0 500f
cout0 out out0 4f
rout0 out0 0 1e12
cout1 out out1 8f
rout1 out1 0 1e12
cout2 out out2 16f
rout2 out2 0 1e12
cout3 out out3 32f
rout3 out3 0 1e12
cout4 out out4 64f
rout4 out4 0 1e12
cout5 out out5 128f
rout5 out5 0 1e12
cout6 out out6 256f
rout6 out6 0 1e12
cout7 out out7 512f
rout7 out7 0 1e12

.csparam Rbase=50

.control
set num_threads=1

* Bank words 0, 37, 200 and 255
foreach word 000 037 200 255
  foreach k 0 1 2 3 4 5 6 7
    let on = floor($word/2^$k) - 2*floor($word/2^($k+1))
    if on
      alter rin{$k} = 2
      alter rmid{$k} = 1
      alter rout{$k} = 2
    else
      alter rin{$k} = 1e12
      alter rmid{$k} = 1e12
      alter rout{$k} = 1e12
    end
  end
  sp lin 13 1.8G 2.4G
  wrs2p model_line_{$word}.s2p
end
.endc

.end
