Comparison in a let statement
=============================

shot10 printed noret_no_stop as 1.1998 at tt_1p20V_27C instead of a 0 or 1 flag, and left a file named "half" in the run folder.
In ngspice's control language a ">" in a let statement redirects the output to a file, so the comparison never ran.
The benches use "gt" and "lt" in let statements. A ">" inside an if condition is read as a comparison and is kept there.
