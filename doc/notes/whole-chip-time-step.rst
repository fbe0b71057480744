Time step of the whole-chip benches
===================================

The sign-off run took 158.0 core-minutes in the CI run at commit 3785579 and 151.6 in the one at e491a66, against a budget of 150.
A conversion costs about 400 time points every 20 ns, and every whole-chip bench pays that for each shot.

Cause
-----

ngspice prints "Reducing trtol to 1 for xspice 'A' devices" in every whole-chip run.
The co-simulated logic enters the deck through XSPICE bridges, and with any such device ngspice lowers the truncation-error factor trtol from its usual 7 to 1 for the whole circuit.
The local truncation error then has to be seven times smaller than in a plain analog deck, and the runs below took 1.5 to 1.8 times the CPU that they take with the factor at 5.
The control variable xtrtol sets the factor that ngspice uses in its place.

Runs
----

The runs with trtol at 1 are ``signoff sim signoff/brevflight.toml BENCH --corner C`` on the circuits of commit af6a05c (extracted core).
The runs with other factors are the same run folders rerun with ngspice directly, with ``set xtrtol=N`` added to their .spiceinit.
CPU is the run's own time (the folder's time stamps, or user time for the copies), with seven to ten simulations at once on 8 cores.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - trtol 1
     - xtrtol 5
     - xtrtol 7
   * - ends_long, tt_1p20V_27C
     - 830 in 91 s
     - 830 in 60 s
     - 830 in 60 s
   * - shot10, ss_1p14V_0C
     - 1023, 258, 256 in 277 s
     - 1023, 257, 256 in 159 s
     - 1023, 257, 256 in 165 s
   * - chain, ss_1p14V_0C
     - 59, 133, 257, 504, 748 in 448 s
     - 59, 133, 257, 504, 747 in 269 s
     - 59, 133, 257, 504, 747 in 276 s
   * - ripple, ss_1p14V_0C
     - shift_lsb 3 in 1052 s
     - shift_lsb 3 in 575 s
     - shift_lsb 3 in 587 s

- The chain's held voltages agree within 0.07 mV (0.14 LSB) at all five intervals.
- shot10's ext_delta_lsb went from 2 to 1 and hold_settle_lsb from 0.545 to 0.507 (xtrtol 5) and 0.511 (xtrtol 7), with held_end 0.04 mV lower.
- The ripple bench's ten placed shifts differ from those with trtol at 1 by 1 LSB at one place with xtrtol 5 (msb rise) and at two with 7 (hold fall, msb rise), and its smallest pin step reads 32.39 mV (5) and 32.38 mV (7) against 32.53 mV.
- ends_long read the same code with xtrtol at 3, in 78 s.

No code moved by more than 1 LSB. A held voltage that lies within a few tens of uV of a decision level takes that step for a change of 0.04 mV.

With xtrtol at 7, shot10 at the crossing corner ss_1p14V_70C with the logic of commit af6a05c stopped at 984 ns with a time step too small, in the SAR decisions of its second shot.
The same deck ran through with xtrtol at 3, 4, 5 and 6, in 183, 159, 163 and 146 s, and read the same code (259) and ramp_start_spread_lsb (0.31) each time.

Fix
---

signoff/brevflight.toml sets ``xtrtol=5`` in its ngspice initialisation.
That keeps most of the saving and stays clear of the one deck that stopped at 7.
reltol stays at 1e-4 and the method stays gear, as the kit's MOS models need.
The decks without XSPICE devices (power, droop, the loop and noise benches, the block benches) are not affected.

``make sweep JOBS=8`` on commit 8c3da54 (extracted core and comparator) stopped the same way with xtrtol at 5: its deck of 10 to 17 ns at ss_1p14V_0C reported a time step too small (1.25e-21 s) at 982.8 ns, in the SAR decisions of its second shot.
A copy of the deck with a maximum time step of 0.5 ns ran through with xtrtol at 5, and the run folder rerun by ngspice directly with the truncation factor at 1 ran through too; both read the same eight codes (261 to 434).
The sign-off benches keep xtrtol at 5, as every one of them ran through in the CI run at that commit. The sweep's deck was not changed, and the linearity record says which codes came from the copy.
