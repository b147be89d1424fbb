* Bank-state sweep shared by the S-parameter decks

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

* From ngspice's junction guess the shifter latches send every operating
* point into gmin stepping (doc/failures.rst, F-20). A guess of each
* shifter's nodes from its bit, held on the first iteration only, lets every
* state converge directly in about eight iterations (F-32).
.include $ROOT/benches/word_guess.spice
xguess0 n0 0 xdut.xshift0.db xdut.xshift0.gb xdut.xshift0.cb xdut.xshift0.x xdut.xshift0.xb
+ xdut.xshift0.y1 xdut.xshift0.z xdut.xshift0.rep xdut.xshift0.on_ok xdut.xshift0.pull_up
+ xdut.xshift0.pull_up_stack xdut.gr0 xdut.xshift0.hold_n xdut.xshift0.hold_stack xdut.g0 xdut.c0 word_guess_bit
xguess1 n1 0 xdut.xshift1.db xdut.xshift1.gb xdut.xshift1.cb xdut.xshift1.x xdut.xshift1.xb
+ xdut.xshift1.y1 xdut.xshift1.z xdut.xshift1.rep xdut.xshift1.on_ok xdut.xshift1.pull_up
+ xdut.xshift1.pull_up_stack xdut.gr1 xdut.xshift1.hold_n xdut.xshift1.hold_stack xdut.g1 xdut.c1 word_guess_bit
xguess2 n2 0 xdut.xshift2.db xdut.xshift2.gb xdut.xshift2.cb xdut.xshift2.x xdut.xshift2.xb
+ xdut.xshift2.y1 xdut.xshift2.z xdut.xshift2.rep xdut.xshift2.on_ok xdut.xshift2.pull_up
+ xdut.xshift2.pull_up_stack xdut.gr2 xdut.xshift2.hold_n xdut.xshift2.hold_stack xdut.g2 xdut.c2 word_guess_bit
xguess3 n3 0 xdut.xshift3.db xdut.xshift3.gb xdut.xshift3.cb xdut.xshift3.x xdut.xshift3.xb
+ xdut.xshift3.y1 xdut.xshift3.z xdut.xshift3.rep xdut.xshift3.on_ok xdut.xshift3.pull_up
+ xdut.xshift3.pull_up_stack xdut.gr3 xdut.xshift3.hold_n xdut.xshift3.hold_stack xdut.g3 xdut.c3 word_guess_bit
xguess4 n4 0 xdut.xshift4.db xdut.xshift4.gb xdut.xshift4.cb xdut.xshift4.x xdut.xshift4.xb
+ xdut.xshift4.y1 xdut.xshift4.z xdut.xshift4.rep xdut.xshift4.on_ok xdut.xshift4.pull_up
+ xdut.xshift4.pull_up_stack xdut.gr4 xdut.xshift4.hold_n xdut.xshift4.hold_stack xdut.g4 xdut.c4 word_guess_bit
xguess5 n5 0 xdut.xshift5.db xdut.xshift5.gb xdut.xshift5.cb xdut.xshift5.x xdut.xshift5.xb
+ xdut.xshift5.y1 xdut.xshift5.z xdut.xshift5.rep xdut.xshift5.on_ok xdut.xshift5.pull_up
+ xdut.xshift5.pull_up_stack xdut.gr5 xdut.xshift5.hold_n xdut.xshift5.hold_stack xdut.g5 xdut.c5 word_guess_bit
xguess6 n6 0 xdut.xshift6.db xdut.xshift6.gb xdut.xshift6.cb xdut.xshift6.x xdut.xshift6.xb
+ xdut.xshift6.y1 xdut.xshift6.z xdut.xshift6.rep xdut.xshift6.on_ok xdut.xshift6.pull_up
+ xdut.xshift6.pull_up_stack xdut.gr6 xdut.xshift6.hold_n xdut.xshift6.hold_stack xdut.g6 xdut.c6 word_guess_bit
xguess7 n7 0 xdut.xshift7.db xdut.xshift7.gb xdut.xshift7.cb xdut.xshift7.x xdut.xshift7.xb
+ xdut.xshift7.y1 xdut.xshift7.z xdut.xshift7.rep xdut.xshift7.on_ok xdut.xshift7.pull_up
+ xdut.xshift7.pull_up_stack xdut.gr7 xdut.xshift7.hold_n xdut.xshift7.hold_stack xdut.g7 xdut.c7 word_guess_bit

* Should a guess fail, ngspice still falls back to gmin stepping; a gmin
* factor of 300 starts it at 3.3e-5 S, where its first step converges (F-29).
* KLU factors the banks' resistor meshes in less than half the time, and
* the trim state files compared against a run without it were the same.
.options gminfactor=300 klu

.control
pre_osdi $ROOT/build/osdi/word_guess.osdi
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
rusage totiter
.endc
