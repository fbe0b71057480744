Sink mirror matching
====================

The first whole run of ends with ten fixed-seed mismatch samples at ff_1p26V_70C gave a mean plus three sigma of 1010.7 for the 30 ns code, above the 1007 of code_max_mismatch.
The 30 ns codes spread with a sigma of about 19 codes, 2% of the code, while the 2 ns codes spread by about 6, so most of the spread came from the 1:2 sink mirror and not from the offsets.
The bias diode, its 1:1 copy and the two sink units were 2 um by 2 um.
They are now 6 um by 6 um, the same W/L with nine times the area, which cuts the mirror's mismatch by three.
The longer channel also raised the sink current at tt from 19.22 to 19.55 uA (a gating bench with SUM held at VCM), so C_int was trimmed up by the same 1.7%.
