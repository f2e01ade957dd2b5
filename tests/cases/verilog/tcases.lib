/* Hand-written Liberty cells for tests/verilog.test (not characterised): a tristate buffer,
   a flop whose Q and Q_N are both low while clear and preset are active, and a
   combinational cell exercising the Liberty operator precedence; a fill cell (no pins) and a tie
   cell (no inputs). */
library (tcases) {
  cell (t_ebufn) {
    pin (A) { direction : input; }
    pin (TE_B) { direction : input; }
    pin (Z) { direction : output; function : "A"; three_state : "TE_B"; }
  }
  cell (t_ffsr) {
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; clear : "!R_B"; preset : "!S_B"; clear_preset_var1 : L; clear_preset_var2 : L; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (R_B) { direction : input; }
    pin (S_B) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
  }
  cell (t_fill) {
  }
  cell (t_tie) {
    pin (HI) { direction : output; function : "1"; }
  }
  cell (t_mix) {
    pin (A) { direction : input; } pin (B) { direction : input; } pin (C) { direction : input; }
    pin (X) { direction : output; function : "A B^C + !(A|C)'"; }
    pin (Y) { direction : output; function : "(A^B)'"; }
  }
}
