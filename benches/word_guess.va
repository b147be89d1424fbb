// Initial guess of a node from the bank word, for the operating points of
// the state sweeps (a bench aid, never part of the vernier)
//
// ngspice starts every operating point from its junction guess, from which
// the shifter latches do not converge, and it reads .nodeset lines only when
// it parses the circuit. This element pulls node n towards a + b*V(c) on the
// first Newton iteration of an operating point alone, where ngspice flags
// initial limiting (iniLim), and is an open circuit on every later
// iteration and in the small-signal analysis. c is the bit's logic source,
// so the guess follows the word on every state without a new parse, and the
// converged point is the circuit's own.
`include "disciplines.vams"

module word_guess(n, c, r);
  inout n, c, r;
  electrical n, c, r;
  (*type="instance"*) parameter real a = 0.0;  // guess with the bit at 0 V, volts
  (*type="instance"*) parameter real b = 0.0;  // change of the guess per volt of the bit
  parameter real g = 1.0;                      // pull while it acts, siemens

  analog begin
    if ($simparam("iniLim", 0.0) > 0.5)
      I(n, r) <+ g*(V(n, r) - a - b*V(c, r));
    else
      I(n, r) <+ 0.0;
  end
endmodule
