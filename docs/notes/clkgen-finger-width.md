# Clock generator: wide single-finger devices switched three times slower

Seen (hand run, ss_hot, schematic): a series pair of 43u/0.13u PMOS with ng = 1 pulled 400 fF up in 0.62 ns, against
0.30 ns for one 22u device; the same pair with ng = 8 took 0.22 ns.

Cause: the kit's sg13_lv model of one finger 43u wide is slow (a layout would finger it anyway).

Fix: every device wider than 4u is drawn with fingers of at most 4u (ng = ceil(w / 4u)); the gates' sizes were then
cut back to the drive they need.
