# Bench measurements: four ngspice control-language traps met in the cmp and clkgen decks

Seen, each once while the decks were written: every figure of the clkgen deck stuck at its initial value; a
"meas ... find v(p1)" failed; the comparator's printed offset_mv was "not available"; r_$s[k-1] = tx kept one value.

Causes and fixes:
- A vector made with let takes the place of the node of the same name: "let p1 = ..." hid v(p1). The deck's own
  vectors use names that no node has (f1, f2 for the phases).
- Each tran opens a new plot; a vector made with let after it lives in that plot and is gone after the next tran.
  The comparator's trip-point search keeps its variables in the const plot (setplot const after each tran) and
  passes the decision through a shell variable.
- "$s[k-1]" is read as an index into the list variable s. Vector names built from a variable and indexed are
  written {$s}, as in r_{$s}[k-1].
- Only saved nodes exist after the run: v(vdd) was used for the thresholds but not saved.
The clkgen deck also counts its own logic errors (outputs against their equations in the middle of every phase);
with one equation swapped on purpose (I2A = P2 & S) it printed 9, and 0 as written.

Two more, avoided when the deck was revised for the no-float exchange (H, V controls):
- "if $s eq name" does not compare strings: the condition is an expression, so a word in it is read as a vector.
  The deck's loops switch on numbers (foreach grp 1 2 3; a list of 1 and 0 for rising and falling).
- "f_$ma[$&im][i]" (a list element naming a vector, then an index into it) is not read as meant; the deck first
  copies the vector (let fa = f_$ma[$&im]) and indexes the copy, and fills a fixed vector (ct) before naming it.
  (The list of 1 and 0, f_$ma[$&im] and ct were in the make-before-break checks, since replaced by break_ns and
  float_ns; the select-gap groups and the pair loop still work this way.)
