# Leaf netlists: a sub-block defined twice stops ngspice when its instance carries m

Seen: signoff sim clkgen stopped with "Mismatch: 0 formal but 1 actual params" on lines such as
"xic CLK clkb VDD VSS baciq_g_inv m=2", after "Warning: redefinition of .subckt baciq_g_inv, ignored".

Cause: xschem writes every sub-block into each leaf's netlist. The comparator and the clock generator both used
baciq_g_inv and baciq_g_nand2, so a deck with both leaves (and signoff's cells.spice, which copies each cell's
netlist with its sub-blocks) held two definitions. ngspice ignores the second, and then any instance of that
subcircuit that carries m (even m=1) inside another subcircuit fails. The same happens when a deck includes a leaf
netlist that signoff also supplies: signoff drops its copy of the listed cell but keeps the sub-blocks. Separately,
m on a cell that holds another project subcircuit, inside a subcircuit, fails the same way.

Fix: no instance of a project sub-block carries m. Each size is its own cell drawn with kit devices: baciq_g_inv,
inv2, inv4, inv8 and baciq_g_drv1, drv2 (kit devices with m = 1, 2); their symbols write no m. A repeated
definition is then only a warning. The comparator and the trim array are drawn with kit devices alone (the trim
array's switch is the baciq_tg unit drawn in place), so no two leaves share a sub-block; baciq_g_* serve the clock
generator. The cmp and clkgen decks include no leaf netlist (signoff supplies the cells; a hand run includes them).
Any instance of baciq_tg with m inside a subcircuit (the FE) still needs baciq_tg defined once in the deck.

Since the redesign with gate delays the clock generator's sub-blocks are baciq_g_half, baciq_g_latch and
baciq_g_latchb, drawn with kit devices alone (wide devices with ng fingers, never m); the gates are drawn in place.
