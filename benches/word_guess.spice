* Initial guess of one bit's shifter and bank lines from its logic level,
* for the state sweeps (benches/word_guess.va; a bench aid)
*
* Each element pulls its node to "level with the bit at 0" + b * V(bit) on
* the first iteration of an operating point only. The levels are the
* shifter's settled ones (spice/vernier.spice, xschem/shifter.sch): with the
* bit high the gate line g rises to vddh and the channel line c falls to 0.
* Instance it with the nodes by their flattened names, for example
*   xguess0 n0 0 xdut.xshift0.db ... xdut.g0 xdut.c0 word_guess_bit
.model guess word_guess

.subckt word_guess_bit bit vss db gb cb x xb y1 z rep on_ok pull_up pull_up_stack
+ gr hold_n hold_stack g c
*                 node             bit  vss  level at 0  change to level at 1
nguess_db         db               bit  vss  guess a={vdd}  b={-1}
nguess_gb         gb               bit  vss  guess a={vdd}  b={-1}
nguess_cb         cb               bit  vss  guess a=0      b={1}
nguess_x          x                bit  vss  guess a={vddh} b={-vddh/vdd}
nguess_xb         xb               bit  vss  guess a=0      b={vddh/vdd}
nguess_y1         y1               bit  vss  guess a=0      b={vddh/vdd}
nguess_z          z                bit  vss  guess a={vddh} b={-vddh/vdd}
nguess_rep        rep              bit  vss  guess a={vddh} b={-vddh/vdd}
nguess_on_ok      on_ok            bit  vss  guess a=0      b={vddh/vdd}
nguess_pull_up    pull_up          bit  vss  guess a={vddh} b={-vddh/vdd}
nguess_up_stack   pull_up_stack    bit  vss  guess a=0      b=0
nguess_gr         gr               bit  vss  guess a=0      b={vddh/vdd}
nguess_hold_n     hold_n           bit  vss  guess a={vddh} b={-vddh/vdd}
nguess_hold_stack hold_stack       bit  vss  guess a=0      b=0
nguess_g          g                bit  vss  guess a=0      b={vddh/vdd}
nguess_c          c                bit  vss  guess a={vdd}  b={-1}
.ends
