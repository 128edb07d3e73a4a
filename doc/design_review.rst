Design review
=============

First review of the plan
------------------------

Nine findings came out of the first review of the plan. The table gives each failing case, its severity, what was done and the test or run that covers it now. "Sign-off run" is the schematic-level ``signoff run signoff/ldo.toml``; "study run" is ``studies/ldo_core/run.sh``. Both are described in the LDO core design note.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The driver, gate node, pass device and load form an inner loop that the Tian probe does not open, and it can ring while the phase margin reads well.
     - blocker
     - The gate node is a diode-connected 1:45 copy of the pass device, so its conductance follows gm_pass. The driver's poles sit only 1.38 to 2.28 times above the inner crossover.
     - ringing and ringing_midload rows (small_step bench, every corner, five loads): decay ratio 0 everywhere. Study run, driver_poles: ratio 1.38 at fs, 125 C, the weakest point.
   * - 2
     - An NMOS M2 holds M1's drain down, so M1 is in triode at a 1.6 V node and the fit errs.
     - blocker
     - Not built yet.
     - None yet.
   * - 3
     - The array sized at a 0.2 V gate lets a halved array still carry the load step, so that fault passes.
     - blocker
     - The array (55 um at L = 0.18 um, lengthened from 45 um at 0.15 um for the shutdown current) is sized at the driver's floor at sf and ss, -40 C, 1.6 V: 2.54 and 2.64 mA there, 27 and 32 % over 2 mA. The halved array (6 of 11 fingers) gives 1.38 and 1.44 mA.
     - Study run, pass_floor, and the halved array through load_step: VOUT falls by 1104 and 1081 mV, so the fault fails row 2. The [[fault]] entry comes with the layout.
   * - 4
     - A minimum-width divider gives 18 mV of VOUT sigma and fails the 40-sample Monte Carlo.
     - blocker
     - Five strings of five 17 um units per half, 149 um2 of body.
     - vout_mismatch row (480 runs), worst 1.2200 V. Study run, divider_mc: 2.84 mV against 3.23 mV by hand. On the extracted divider_feedback cell, the divider_ratio row (200 samples): 3.28 mV, held within a factor of 1.3 of the hand calculation.
   * - 5
     - The benches alone outrun 60 minutes on two cores.
     - blocker
     - A time target per bench, the Monte Carlo as an operating point, each configuration run once.
     - CI prints each sign-off run's time; the bench table in the CI time note.
   * - 6
     - M1 and its monitor at 1 x 1 um give 7.7 mV sigma, two thirds of row 5 at the worst draw.
     - major
     - Not built yet.
     - None yet.
   * - 7
     - A swapped select decode reads the same level, so the planted fault passes.
     - major
     - Not built yet.
     - None yet.
   * - 8
     - At no load the margin falls to 44 to 47 deg, and a bleeder that mends it breaks the 60 uA row.
     - major
     - No bleeder. A standing gate pull-up keeps the driver biased, and the 2.45 pF Cc holds the crossover near 160 to 290 kHz.
     - phase_margin row at 0 mA: 76.2 deg at ff, -40 C, 1.6 V, the lowest. quiescent row: 34.4 uA at ff, 125 C, 1.95 V.
   * - 9
     - Hot and fast, a driver that stops 0.2 V short of VIN lets the array leak more than the divider draws, and VOUT rises.
     - major
     - The gate pull-up lifts the gate to VIN when the driver is off, and the array is 55 um at L = 0.18 um rather than 80 um.
     - vout row at 0 mA, ff and fs, 125 C, 1.95 V: 1.206 V. Study run, driver_off: gate 12 uV below VIN, array leaks 37 nA.

Second review of the plan
-------------------------

Three cases were raised against parts that were not built when they were filed: the probe, the driver and the start-up circuit. For the first two we ran the shortest single-device ngspice simulation that decides the premise on the kit's models. The third needed a circuit, so it first had a bench rule and no simulation. The LDO core has since been built at schematic level, and cases 2 and 3 are now held by project rows that it meets (see the LDO core design note). Case 1 stays open until the probe is built.

Every figure in this section is printed by ``studies/review2/run.sh`` (with ``PDK_ROOT`` set), which runs each deck at tt, 27 C and at ss and sf, -40 C with one ngspice thread and keeps the logs under ``build/review2/``. The table names the deck behind each case.

====  ==========  ========  ==========================================  ==================  ======
Case  Part        Severity  Premise on the kit                          Deck                Status
====  ==========  ========  ==========================================  ==================  ======
1     probe       blocker   holds                                       ``m1_current.sp``,  open
                                                                        ``pass_device.sp``
2     driver      major     holds, with the pass device's gm/Id wrong   ``pass_device.sp``  fixed
3     start-up    major     not simulated (no circuit)                  none                fixed
====  ==========  ========  ==========================================  ==================  ======

Case 1: pass gate left out of probe_ldo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The plan lets probe_ldo count only nodes between 0.5 and 1.6 V (the architecture note, Probe). At full load the pass gate sits below that range, so a row that names all four nodes would be signed off without the pass gate. M1 could not read the gate there anyway, because its current is so small that a 20 mV decay on the 100 pF of Cex takes seconds.

**Severity.** Blocker. The locked probe_ldo row cannot be met by the probe as planned.

**Simulation.** ``pass_device.sp`` solves the gate of a single pfet_01v8 (W = 50 um as 10 fingers of 5 um, L = 0.15 um, source and body at 1.6 V, drain at 1.2 V) for 2 mA:

==============  =================
Corner          Gate at 2 mA (V)
==============  =================
tt, 27 C        0.326
ss, -40 C       0.178
sf, -40 C       0.154
==============  =================

``m1_current.sp`` holds M1 (nfet_01v8_lvt, W = 1 um, L = 4 um) at a drain of 1.5 V with source and body at 0 V. The decay time is C dV / I for 20 mV on 100 pF. The current is the channel current read from the model, because at 0.15 V the terminal current is below the leakage that ngspice's gmin adds across the drain junction.

==========  ==================  ===============  ==================  ===============  ==================  ===============
Corner      Id at 0.15 V        20 mV at 0.15 V  Id at 0.3 V         20 mV at 0.3 V   Id at 0.5 V         20 mV at 0.5 V
==========  ==================  ===============  ==================  ===============  ==================  ===============
tt, 27 C    22.6 pA             88 ms            1.82 nA             1.10 ms          192 nA              10.4 us
ss, -40 C   0.199 pA            10.1 s           66.5 pA             30.1 ms          46.3 nA             43.2 us
sf, -40 C   1.58 pA             1.27 s           488 pA              4.10 ms          164 nA              12.2 us
==========  ==================  ===============  ==================  ===============  ==================  ===============

The premise holds. The gate at 2 mA is 0.33 V at tt, 27 C and 0.15 to 0.18 V cold. M1's current falls by 5.4 decades (ss) and 5.0 decades (sf) from 0.5 to 0.15 V. At 0.15 V the 20 mV drop takes 1.3 s (sf) and 10 s (ss). At tt, 27 C, where the gate sits near 0.3 V, it takes 1.1 ms. The case quotes 39 nA at 0.5 V for the cold slow corner, against 46 nA here at ss.

**Rule.** probe_ldo counts all four nodes at every point of the row, and the bench prints each node's voltage beside its error. A pass gate below 0.5 V needs a sense branch that can read it, such as a PMOS-input branch whose current is mirrored into the decay path.

Case 2: adaptive driver sized at 2 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The driver's bias is 8 uA plus a 1:N copy of the pass current, and it is sized against the inner-loop rule at 2 mA only (the architecture note, LDO core). If the driver's conductance falls with load faster than the pass device's gm, the gate pole moves towards the inner loop's crossover at middle loads. The loop and small_step benches run at 0 and 2 mA only, so they would not see it.

**Severity.** Major. A block can meet every locked row and ring at a middle load.

**Simulation.** ``pass_device.sp`` forces each drain current into the same pfet_01v8 with VSD = 0.4 V and takes gm from the gate shift over a +/-1 % current step, at tt, 27 C. The driver ratio is (8 uA + Iload/N) / (8 uA + 2 mA/N), and the last two columns divide it by the gm ratio, which is the change of the gate pole against the inner loop's crossover when the driver's gain and the gate capacitance are held fixed.

=======  ========  =======  ===========  =============  ============  ============  =================  =================
Id (mA)  Gate (V)  gm (mS)  gm/Id (1/V)  gm / gm(2 mA)  Driver, N=10  Driver, N=20  Driver / gm, N=10  Driver / gm, N=20
=======  ========  =======  ===========  =============  ============  ============  =================  =================
0.05     0.835     0.72     14.4         0.12           0.063         0.097         0.51               0.80
0.2      0.724     2.11     10.5         0.36           0.135         0.167         0.38               0.47
0.5      0.620     3.63     7.3          0.61           0.279         0.306         0.46               0.50
1        0.505     4.98     5.0          0.84           0.519         0.537         0.62               0.64
2        0.326     5.93     3.0          1              1             1             1                  1
=======  ========  =======  ===========  =============  ============  ============  =================  =================

The gate voltages are for a source at 1.6 V. With the source at 1.8 V the gate moves up by 0.200 V and every gm agrees with the 1.6 V figure to better than 0.01 %.

The gm/Id figures of the case are wrong on this kit, which gives 3.0 /V at 2 mA and 7.3 /V at 0.5 mA rather than 10 and 16 /V. gm therefore falls to 61 % at 0.5 mA, not to 40 %. The driver current does fall to 31 % (N = 20) and 28 % (N = 10) as the case states. The conclusion holds and is stronger than the case puts it. The gate pole against the crossover drops to 0.38 to 0.50 of its 2 mA value at 0.2 and 0.5 mA, where the case's figures gave 0.77. The same deck at ss and sf, -40 C gives 0.44 to 0.49 (N = 20) and 0.35 to 0.44 (N = 10) at those loads.

Note that the plan takes gm_pass as 20 mS at 2 mA for the inner loop (the architecture note, Compensation) and for the load-step estimate (the architecture note, Budgets). This 50 um device gives 5.9 mS at tt, 27 C and 6.6 to 6.7 mS at ss and sf, -40 C. Both estimates must be redone with the kit figure for the real array width when the driver is sized.

**Rule.** The driver is sized at the worst load between 0 and 2 mA, not at 2 mA. The loop and small_step benches also run at 0.05, 0.2, 0.5 and 1 mA, as the project rows phase_margin_midload and ringing_midload held to the locked limits of phase_margin and ringing at every corner. These add 240 runs, about 720 core-seconds at the 3 s target, to the CI budget.

**Status.** Fixed at schematic level. Both rows are in the LDO's sign-off configuration and are met at every corner: the lowest mid-load phase margin is 84.9 deg, above the no-load figure, and no small step rings (schematic-level ``signoff run signoff/ldo.toml``). The driver's gate node is a diode-connected 1:45 copy of the pass device, so its conductance follows gm_pass down to light loads.

Case 3: start-up passing with a dead start-up branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failing case.** The start-up row starts from all nodes at 0 V and reads VOUT 20 us after EN rises. If the bench brings VIN up with a step, or together with EN, the edges couple charge into the bias through device capacitance and can start the current reference with its start-up branch dead. The row then passes on a block that would not start from a slow supply or after a short disable.

**Severity.** Major.

**Simulation.** None. No start-up circuit exists yet.

**Rule.** The start-up bench (startup_en) ramps VIN from 0 V over 200 us with EN low and waits 100 us for every node to settle. EN then rises and VOUT is read 20 us later (row startup_en_late). With VIN held up, EN is pulled low for 50 us and raised again, and VOUT is read 20 us after the second rising edge (row startup_en_repeat). Both rows are project rows held to the limits of the locked start-up row at every corner.

**Status.** Fixed at schematic level. The start-up branch pulls the PMOS bias line down whenever the reference's NMOS line is low, independent of any supply edge, and is held off only while EN is low. Both rows are met at every corner, with VOUT between 1.1914 and 1.1984 V (schematic-level ``signoff run signoff/ldo.toml``). With the start-up branch removed (MS3 deleted), both start-up benches fail at tt, 27 C, 1.8 V: VOUT is 5.7 uV 20 us after the joint VIN and EN ramp, and 0.07 and 0.54 uV after the two EN edges of startup_en (``studies/ldo_core/run.sh``). On this reference the joint ramp does not start a dead branch, so the premise that the locked bench would pass it does not hold here. The new rows are kept because they test the state the block is in when it is enabled in use. This is a study run, not a planted fault of the sign-off.

Fault draws on the schematic
----------------------------

Two random draws of catastrophic faults on the LDO core's schematic (one device opened or shorted at a time, 28 faults in all, each scored against the locked rows at eleven points of the benches) left four faults that no row caught. A run with EN held at 1.6 V, outside the locked benches, found besides that the block oscillated with EN a few hundred millivolts below VIN. The LDO core design note (Enable input and shutdown) gives the circuit changes and every figure; the runs are ``studies/enable/run.sh`` and the schematic-level ``signoff run signoff/ldo.toml``, on the core with the library's cells instanced.

.. list-table::
   :header-rows: 1

   * - Case
     - Now
     - Caught by
   * - ME2 drain opened
     - ME2 is redundant with EN low, because ME1 clears nb and the diode MB3 lets pb rise by itself. The worst shutdown current moves from 0.068 to 0.109 uA.
     - No row. Listed in signoff/pending under the LDO core's release row.
   * - MI1 drain opened
     - enb never rises, so the block stays on with EN low.
     - shutdown and shutdown_en_level, 16.5 to 34.5 uA at every point.
   * - MI1 gate shorted to its source (EN tied to VIN)
     - The bench's EN source is tied to VIN through 1 Ohm.
     - shutdown and shutdown_en_level, over 1 A at every point.
   * - One unit of the divider's upper half shorted
     - VOUT falls by about 28 mV at every point, to 1.1635 V at worst without mismatch.
     - vout at one point (1.1635 V), the three start-up rows and en_level_vout at the same point, and vout_mismatch (91 of 480 samples below 1.164 V, worst 1.1506 V). On the flat core only vout_mismatch caught it.
   * - EN at 0.7 VIN (run outside the locked benches)
     - The first core fell into a relaxation oscillation, VOUT 0.230 to 1.359 V at fs, 125 C, 1.95 V, 2 mA. The mended core has an input inverter and buffer, so every switch sees full levels.
     - en_level_vout and en_level_ripple: VOUT 1.1941 to 1.2090 V and 0 mV peak to peak at every point.

Review before the block is assembled
------------------------------------

The third review ran short simulations on the schematic and on the extracted core before the probe's layout and the assembly. Findings 18, 19, 21 and 23 to 26 concern the stability of the gate node and how it is measured. The figures below come from the runs named in the LDO core design note (Stability at the pass gate): the stability study ``studies/stability/run.py`` at the pass-gate break, its hand analysis ``studies/stability/hand.py``, and the schematic-level ``signoff run signoff/ldo.toml`` ("sign-off run"). Findings 20 and 22 belong to the layout and extraction work that follows.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 18
     - With Cc on VOUT the Tian probe read the outer loop only (84.5 deg) while the pass-gate break gave 38.5 deg, 33.5 deg with the probe and 24.9 deg with 150 fF more on the gate.
     - Cc's bottom plate on SENSE, in the schematic and the layout. The gate node carries a 58.8 kOhm pull-up resistor to VIN and a 1:29.6 replica (was 1:45 and no resistor), and the driver tail grew from 20 to 36 um to keep the drive to 2.4 mA.
     - Stability run with the probe and a 150 fF stand-in, 180 points: least gate-break margin 55.50 deg (was 20.4 deg) against the 55 deg aimed at. Without the stand-in the loop bench and the gate break agree at ss, 27 C, 1.95 V, no load. Row 3 in the sign-off run: see the LDO core design note, Results at schematic level.
   * - 19
     - The decay ratio counted only excursions past the final value, so 1.6 pF from the gate to VIN read 0.
     - Successive extrema of VOUT and of the gate, about their final values, after 200 uA steps away from and back to the load and after a 100 fC kick into the gate. The step bound is 40 ns with tightened tolerances, checked against 2 ns (CI time note, Small-step bound).
     - The gate-to-VIN capacitor is a [[fault]] entry against spec:ringing, and the sign-off run catches it. The kick had drawn its charge out of the gate, against the issue's "into the gate", and read a large-signal recovery at no load (see 26); into the gate the clean core meets both ringing rows. A kink of 0.09 mV where a load ramp ends read as a pair of extrema near 1; a pair now counts only when its swing is a tenth of the event's largest deviation too (tests/test_measure.py).
   * - 21
     - probe_ldo judged a reading against the node moved by P's kick.
     - Each reading is compared with the node before P rises and during the samples used; error_mv is the larger, and kick_mv the largest movement.
     - probe_ldo rows. With the damped core the gate is within 1 mV of its end value 0.24 to 0.39 us after P rises (was 1.10 us), so the 1 us blanking is kept.
   * - 23
     - A 2 ns step bound made small_step cost too much; core-seconds were counted without the cores really busy.
     - 40 ns with tighter tolerances, which follow the 25 ns ring at full load that a 20 ns bound at default tolerances missed.
     - CI time note, Small-step bound: 502 core-seconds for the 180 ringing points, against 589 before.
   * - 24
     - The pass-gate break has no place in the extracted netlist.
     - Cc on SENSE, so the loop bench's Tian probe opens every loop through Cc on any netlist; both injections in the loop and invisibility benches.
     - loop and invisibility benches; the pass-gate break stays a design figure on the schematic.
   * - 25
     - Row 6 had no extractable reference.
     - ldo_core holds no probe device; row 6 compares ldo with P low against ldo_core.
     - invisibility rows, with ldo_core extracted in the sign-off run.
   * - 26
     - The gate node holds about 400 fF, so the first layout's wiring costs 10 deg or more.
     - The damping is designed with the probe and 150 fF attached (above). With the 125 kOhm resistor the probe moved the gate-break margin by up to 2.4 deg there and the SENSE-break margin without the stand-in by 2.81 deg; with 58.8 kOhm, the 36 um tail and MPD at 1.86 um, 1.78 and 1.70 deg at row 6's loads (2.13 deg at 50 uA, which row 6 does not run). Drawn out of the gate, the 100 fC kick read up to 0.525 at no load, a large-signal recovery rather than a ring; into the gate every point reads at most 0.199 with the stand-in.
     - Stability runs with and without the probe (LDO core design note, Sizing and Probe and kick).
