# Clock generator bench: no operating point at ss_cold

Seen: at ss_cold the transient's initial operating point failed ("timestep too small ... trouble with node clk")
and the run stopped before any figure.

Cause: the retiming latches are bistable and, once they are clocked by the loaded phases, the operating point has
many latches and the non-overlap loop to solve at once at -40 C; gmin and source stepping did not converge.

Fix: the bench starts its transient with uic (all nodes at 0 V, the sources at their first values). The flip-flops
are reset until 4 ns, CLK first rises at 10 ns, and nothing is measured before 92.5 ns.

Since shortened (docs/notes/clkgen-bench-run-time.md): CLK is low for the first 10 ns (a Phi2 that sets H), first
rises at 10 ns, and nothing is measured before 26 ns (float and hold from 8 ns).
