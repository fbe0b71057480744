Project path in the co-simulation view
======================================

The co-simulation view of brevflight_ctrl loads its Icarus image as ``$ROOT/build/rtl/brevflight_ctrl.vvp``.
``signoff sim`` replaces ``$ROOT`` and copies the image into the run folder when a deck includes circuits/brevflight_ctrl_cosim.spice.
When the same file is listed as a ``[[cell]]`` instead, the path is passed on unchanged, ngspice lowercases it to ``$root/...`` and d_cosim stops with "Unable to open input file".
The view must therefore be included by the deck that uses it and never listed as a cell.
Both forms were run with a one-conversion development deck at tt_1p20V_27C, and only the included form converted (code 693 for a comparator pattern of 1010110101).
