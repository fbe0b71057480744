Ripple edges off their places
=============================

When the first START of every bench moved from 150 to 300 ns, the ripple bench's shots came to lie on falling CLK edges, because the clock rises at 10 ns plus multiples of 20 ns.
The whole sign-off run then printed placement_error_ns of 10.0 to 10.05 at the three corners, so every placed edge had landed half a clock period from its point, and the shifts it printed were not those of the planned places.
The shots now start at 310 ns and every 400 ns after that, on rising CLK edges, and the same bench printed 0.09 to 0.13 ns.
The row ripple_placement keeps this in view.
