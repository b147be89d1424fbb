* Static bank word drive
* The word comes from the global parameter word, so alterparam and reset
* step it. Each bit leaves through 1 kohm, about a kit buffer's output.
.subckt word_drive b0 b1 b2 b3 b4 b5 b6 b7 vss
vbit0 n0 vss {vdd*(floor(word/1)-2*floor(word/2))}
vbit1 n1 vss {vdd*(floor(word/2)-2*floor(word/4))}
vbit2 n2 vss {vdd*(floor(word/4)-2*floor(word/8))}
vbit3 n3 vss {vdd*(floor(word/8)-2*floor(word/16))}
vbit4 n4 vss {vdd*(floor(word/16)-2*floor(word/32))}
vbit5 n5 vss {vdd*(floor(word/32)-2*floor(word/64))}
vbit6 n6 vss {vdd*(floor(word/64)-2*floor(word/128))}
vbit7 n7 vss {vdd*(floor(word/128)-2*floor(word/256))}
rbit0 n0 b0 1k
rbit1 n1 b1 1k
rbit2 n2 b2 1k
rbit3 n3 b3 1k
rbit4 n4 b4 1k
rbit5 n5 b5 1k
rbit6 n6 b6 1k
rbit7 n7 b7 1k
.ends word_drive
