Design review
=============

This is our table of the design review of the plan. Each row is one finding: the case that fails, how
bad it is, what we changed (or why nothing), and the test or run that covers it. Rows R1 to R13 are the
review's own findings. Rows from S1 on are cases raised later or found while building. Where the
covering test comes with a later part of the build, the row names that part. Until then the finding is
not covered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The switch's transient benches on a netlist of about 960 extracted fingers cost about 8 CPU
       hours in CI, against 120 CPU minutes.
     - high
     - Arms of about ten fingers of 32 um, gate and body resistors of 20 to 30 kohm, a six-level
       P1dB staircase and IIP3 tones 20 MHz apart in CI. The big stack is drawn that way.
     - ``make timing``: one 100 ns transient at 1.9 GHz on the extracted big stack, recorded in
       ``doc/ci_time.md``. At the sizing step a five-level P1dB staircase of the whole switch took
       141 CPU-s on schematic arms and 2037 CPU-s on Magic's rc arms (reltol 1e-4, 10 ps) (``design/sp4t_cost``), so
       the transients fit only on the reduced extraction with a three-level short form; the
       budget table is in ``doc/ci_time.md``. Measured again when the switch's benches land.
   * - R2
     - An uncaught fault fails under the wildcard ``sp4t:*``, so a later regression would end
       SIGNOFF OPEN and pass CI.
     - high
     - Wildcard rows stand only until the first layout of their configuration. ``primitives:*`` was
       replaced by exact rows when the switch stack landed. ``sp4t:*`` was replaced by exact rows
       when the schematic and its sp bench came in, before the layout, because signoff noted that
       the wildcard covered none of the rows that failed.
     - For ``primitives``: the faults run of ``signoff run signoff/primitives.toml``. For
       ``sp4t``: its three bench faults and the exact ``sp4t:spec:`` rows. The halved series
       width run comes with the switch layout.
   * - R3
     - P1dB read as a node-voltage ratio, or power as A^2/(2 x 50), passes a switch whose real P1dB
       is several dB under 15 dBm.
     - high
     - Available power A^2/(8 x 50) and gain 20 log(2 V(out, f0) / A) from ``fourier``.
     - Tests ``p1db_gain_is_insertion_loss`` (the bench's small-signal gain on the schematic at
       tt, 27 C is -0.49524 dB against 0.49500 dB of sp loss at 1.9 GHz), ``p1db_power_and_bound``
       (3.557 V prints 15.0 dBm), ``p1db_cubic_curve`` (a made-up cubic switch, 15.97 dBm against
       15.97 by hand).
   * - R4
     - A settling guard that compares two adjacent cycles passes a level cut after one time
       constant. Gate resistors drawn by squares are 29% high at tt.
     - medium
     - Each level is compared with the gain two time constants earlier. Resistor lengths come from
       the model's effective width.
     - Resistor sizing: ``resistor_sizing_tt`` and ``resistor_plan_figures``. The guard:
       ``p1db_drift_refused`` (a gain drifting with 70 ns against poles of 10 ns gives no figure);
       the poles are measured in the bench at each corner (``p1db_cubic_curve`` reads the made-up
       10 ns within 0.2 ns), and ``p1db_no_probe`` gives no figure where a pole is not found.
   * - R5
     - With RFC and RF1 exchanged in the sp bench, the reciprocal switch keeps the insertion loss
       pair, so the cross-check cannot see the swap.
     - medium
     - The ``.ac`` run also gives the reflection at RFC and one isolation, each held to its ``sp``
       counterpart.
     - Faults ``port_swap_throws`` and ``port_swap_common`` in ``signoff/sp4t.toml``, run by
       ``signoff run signoff/sp4t.toml`` on the schematic at the nine points: both caught by
       ``spec:il_crosscheck``, with gaps of 38.9 dB and more. In this deck the common-port swap
       shows most in the isolation pair, because RF1 as port 1 makes every other state's
       "insertion loss" a path through two off arms.
   * - R6
     - The ``il_crosscheck`` row and its faults had no printed figure.
     - medium
     - The sp deck prints ``xcheck_gap_db``.
     - ``signoff run signoff/sp4t.toml``: the row ``il_crosscheck`` has a value at every point
       (1.4e-14 to 1.8e-14 dB on the schematic), and fault ``db_sign`` is caught (0.72 dB and
       more).
   * - R7
     - At ff, 125 C, 1.62 V the floating body beside RFC rises 1.4 V above NW; in silicon the
       junction clamps it, and Magic extracts only a linear capacitance, so the signed-off P1dB is
       about 3 dB optimistic.
     - medium
     - Each deep n-well is fed through a large resistor. The sizing program includes the junction,
       and P1dB is run with the kit's diode at each body.
     - Row S1 below. The sizing program and the crossing run come with steps 4 and 7.
   * - R8
     - A bare ring cell has no device, so signoff's LVS can never pass it.
     - medium
     - Each ring is signed off drawn around one minimum nfet_01v8 with a terminal on the ring's
       net: ``ptap_ring`` with the device's body on VSS, ``dnw_ring`` with the device in its own
       p-well island and the ring's n-tap on NW. ``switch_stack`` draws its rings with the same
       procs. A ring with one side missing still passes DRC and LVS: with the planted fault
       ``ring_segment_deleted`` applied, ``signoff run signoff/primitives.toml --only drc,lvs``
       passed all twelve cells. The ring check is the only check that sees it.
     - ``signoff run signoff/primitives.toml``: drc, lvs and pex of ``ptap_ring_{min,mid,big}``
       and ``dnw_ring_{min,mid,big}``; ``make ring-check`` on every ring of the built cells; the
       fault ``ring_segment_deleted``, caught by ``make ring-check``; the ring check's own tests
       in ``tests/test_ring_check.tcl``.
   * - R9
     - A minimum transmission gate at 0.9 V is 195 kohm at ss, -40 C, 1.62 V, so the modulator stops
       at the slow, cold crossing.
     - medium
     - Every switch is sized at ss, -40 C, 1.62 V.
     - The OTA at ss, -40 C, 1.62 V (``signoff sim signoff/dsm.toml ota --corner ss --at
       temp=-40``): 65.89 dB and 9.96 ns, faster than at ss, 125 C (``doc/dsm.md``). The preamp's
       row runs there in every sign-off: 10.60 ns. The switches come with the loop, and
       ``doc/crossings.md`` with step 7.
   * - R10
     - With integrator gains of 0.5 the first integrator swings to within 0.19 V of a 1.62 V supply.
     - medium
     - Gains of 0.25 and 0.5/0.25; swings 0.64 to 1.16 V and 0.72 to 1.08 V.
     - ``design/dsm_sizing.tcl`` runs the ideal loop: 0.626 to 1.174 V and 0.689 to 1.111 V at
       -6 dBFS, the second 8 to 17% over the plan's. The OTA's output keeps 50 dB of gain from
       0.212 to 1.394 V at ss, 1.62 V, 125 C. The sndr bench, which prints each integrator's peak,
       comes with the loop.
   * - R11
     - With 32 fF an off arm and under 2 ohm of wiring, a hand check passes a factor of 2 in
       insertion loss.
     - low
     - The budget uses 61 fF an off arm and 3 to 4.5 ohm of contact and wiring resistance an arm.
       The sizing program now models the wiring by part with the kit's corner and temperature
       scaling, the island junctions through the shared deep n-well, and the bias resistors'
       RF conductance. Its off series arm at ss, 125 C is 184 fF at 576 um (the kit's junction
       counted as Magic extracts it), three times the plan's 61 fF.
     - ``tests/test_sizing.tcl`` holds the program to a hand case (10 ohm in series, 0.3 pF
       shunt, 2 GHz; a halved C is 0.034 dB away, a doubled R or an inverted sign further).
       ``doc/sp4t_sizing.md`` sets its nine points beside eight extracted arms
       (``design/sp4t_arms/table.sh``): it reads 0.13 to 0.15 dB less loss, which the p-well's
       resistance accounts for (row S11).
   * - R12
     - kT/C 10 dB under quantisation noise asks for 13 pF and a 100 MHz OTA.
     - low
     - Capacitors sized from the 66 dB row: 1 pF sampling.
     - ``design/dsm_sizing.tcl``: kT/C of 1 pF is 84.94 dB under a -6 dBFS sine at 27 C and
       83.71 dB at 125 C (the plan's 83.7 dB is the hot figure), tested against 2kT/C by hand. The
       OTA bench prints the unity-gain frequency and output range at every corner (104.6 MHz and
       0.212 to 1.394 V at ss). The sndr run comes with the loop.
   * - R13
     - Claim: a negative ``s11_db`` meets its negative max only by being negative, so it fails.
     - medium
     - Refuted by a trial run in the review (-15.2 passed max -10). No change.
     - Nothing further.
   * - S1
     - P1dB with the junction at ss, 1.62 V, 125 C: the clamp follows NW, which is 0.36 V lower than
       at ff's 1.98 V, so P1dB may fall to 15 dBm or below while the extracted netlist passes all
       nine points.
     - high
     - Refuted by a run. With the kit's junction diodes at every island and NW fed through 25 kohm,
       P1dB of eight extracted big arms (throw 1, 1.9 GHz) is 22.3 dBm at ss, 1.62 V, 125 C and
       21.2 dBm at ff, 1.62 V, 125 C; no body comes within 0.88 V of NW at 15 dBm. The junction
       still costs 0.5 to 0.8 dB that signoff cannot see, so ``sp4t:spec:p1db`` stays pending as a
       ``tool:`` row, and the junction run is repeated at all nine points on the switch itself.
     - ``doc/junction_p1db.md`` (``design/junction/run.sh``). The nine-point run comes with the
       switch layout (step 5).
   * - S2
     - The extracted big stack (rc) had 16.5 ohm of on-resistance at tt against 7.1 ohm for its
       devices alone, so its wiring was about 9.5 ohm against the budget's 3 to 4.5 ohm an arm,
       and one series arm alone lost 1.7 dB at 1.9 GHz.
     - high
     - Source and drain strips were widened to 0.26 um and strapped on met2: 15.5 ohm and 1.5 dB.
       Then the buses became 2.9 um of met1, met2 and met3, a shared bus one piece across both
       devices: at 3 x 30 x 16 um the wiring fell from 4.50 to 2.78 ohm at tt (with the straps
       of row S9). Fingers stay at 16 um; the big set keeps the plan's 10 x 32 um.
     - ``make -C design/wiring`` (``doc/stack_wiring.md``, each drawing tried). The switch of
       eight extracted arms at the nine points is in ``doc/sp4t_sizing.md``; the insertion loss
       row itself comes with the switch's layout.
   * - S3
     - A seeded draw of 16 random legal ``switch_stack`` sets gave five cells that failed DRC or
       LVS. The resistor column's x was an unsnapped midpoint, so with an odd finger count and a
       length an odd multiple of 5 nm its edges rounded apart (0.345 or 0.355 um resistors, a
       via1 without a cut). Resistors under a 0.35 um body were accepted and failed P+poly.1a
       and li.3. The LU.2.1 limit was measured from the tap's diffusion edge and to the middle
       of the diffusion, where Magic's full deck reaches 14.915 um from the tap contact and a
       middle gate is not n-diffusion.
     - high
     - Every midpoint is snapped before its edges are drawn. Resistors are refused under a
       0.35 um body (3515 ohm), naming P+poly.1a. The finger limit uses Magic's reach from the
       contact and the farthest n-diffusion, found by builds with Magic's DRC on both sides of
       it (60 fingers at L 0.2 and 61 at L 0.195 fail, 60 at L 0.195 and 61 at L 0.19 pass).
       Of the random sets named in the report only the first stays legal; the others ask for
       resistors under 3515 ohm or 66 fingers at L 0.16 and are now refused.
     - Regression sets ``switch_stack_edge1`` (the legal random set), ``edge2`` (65 fingers at
       L 0.16, the most accepted) and ``edge3`` (3515 ohm on the ``min`` device), each judged by
       ``signoff run``; the refused sets and the sets just inside each limit in
       ``tests/test_inputs.tcl``.
   * - S4
     - Our own seeded draw (``make random-sets``, seed 2, 16 sets of each primitive) found one
       more ``switch_stack`` set that failed Magic's poly.9 and rpm.3 rules: a drain-source
       resistor longer than the span between the gate and body resistors reached out of its
       island into the n-well ring (``-stack 2 -fingers 25 -width 1.62 -length 0.5 -gate_ohms
       33707 -body_ohms 5133 -ds_ohms 79591``). The KLayout deck did not see it.
     - high
     - The island's height now holds the drain-source resistor.
     - Regression sets ``switch_stack_edge4`` (the set found) and ``edge5`` (a one-finger device
       with the shortest gate and body resistors and an 80 kohm drain-source resistor), each
       judged by ``signoff run``. After the fix, seeds 1 to 4 each gave 48 of 48 accepted sets
       clean (16 of each primitive). A random draw is a score and gates nothing.
   * - S5
     - The first mirror bench held OUT at the voltage of IN for every figure. A mirror with its
       diode on the output instead of the input then gives the same ratio, so the bench could
       not see a wrong diode connection. Found by the test ``mirror_ratio_wrong_diode``, which
       failed on that bench.
     - medium
     - The bench also holds OUT at a third and two thirds of the supply. The wrong diode then
       reads -93% and +737% against -1.8% and +3.1%.
     - ``mirror_ratio_nominal`` and ``mirror_ratio_wrong_diode`` in ``tests/test_matching.tcl``.
   * - S6
     - The emitted netlists carry each device as one instance with ``m`` fingers, and the kit's
       nfet_01v8 draws one mismatch sample an instance, so Monte Carlo on them gives a device
       of F fingers the spread of one finger: 4.2 mV of pair offset over 40 seeds, against
       1.15 mV on the extracted netlist, which has one instance a finger.
     - medium
     - The sigma rows run on the extracted netlists, as signoff does. A schematic of the
       modulator run with mismatch must have one instance a finger.
     - ``doc/matching.md`` (pair offset against the Pelgrom estimate from the kit's
       ``sw_mm_vth0``). The modulator's schematic comes with step 8.
   * - S7
     - The MiM array carries every net's met2 line through every channel, 0.4 um apart, so the
       lines of neighbouring nets couple along the array: about 13 fF between BOT_A and BOT_B,
       BOT_B and BOT_C, TOP_A and TOP_B and TOP_B and TOP_C in ``mim_array_big``, a quarter of
       a 53 fF unit.
     - medium
     - None yet. The coupling is not between a group's own plates, so the ratios hold
       (0.29% at tt). Whether the modulator can live with it is judged when its integrators
       are drawn; lines only where their tabs land, or wider spacing, would cut it.
     - ``doc/matching.md`` gives the extracted figures.
   * - S8
     - A seeded draw (``tools/random_sets.tcl 7 12 mim_array``) gave three MiM arrays of 1.47
       to 1.48 um units that failed met3.2: a unit's bottom tab and the top landing of the unit
       below, each 0.5 um wide at either side of the unit, came 0.16 um apart where both land
       on the DUMMY line.
     - high
     - Both tabs run down the middle of the unit, so that they are either one net or a line
       apart.
     - Regression set ``mim_array_edge1`` (1.47 um, A 1 and B 9), judged by ``signoff run``.
       After the fix, seeds 7 (12 sets) and 8 (16 sets) of ``mim_array`` were all clean.
   * - S9
     - The D and S strips of each device, a drain beside a source 0.17 um away on both met1 and
       met2, couple 0.29 fF/um across every device of the stack, which nearly doubles the off
       capacitance of an arm.
     - high
     - The strips that run to the top bus are strapped on met2 and those that run to the bottom
       bus on met3 through via stacks every 2 um, so neighbours share no strap metal: 0.249 fF/um
       with 2.78 ohm at 480 um. Dropping every strap gave 0.172 fF/um but 4.68 ohm.
     - ``make -C design/wiring`` (coupling column), ``doc/stack_wiring.md``.
   * - S10
     - Magic's extracted wiring resistors have neither the kit's resistor corner nor a
       temperature coefficient, so the switch on Magic's netlist reads optimistic at the slow,
       hot point: 1.272 against 1.408 dB at ss, 1.62 V, 125 C for the chosen arms.
     - high
     - ``design/sp4t_arms`` extracts at each point with every wiring layer and contact scaled by
       the kit's corner value and temperature law. The signed-off row will run on such a netlist
       through ``extracted``, trusted through the check of R14.
     - ``design/sp4t_arms/table.sh``, ``doc/sp4t_sizing.md`` ("What the signed-off figure
       contains"). The check of R14 and the switch's configuration come with its layout.
   * - S11
     - The p-well under each device is resistive, and its junctions to the drain and source and
       its capacitance to the deep n-well make each arm terminal a lossy shunt (about 60 fF and
       200 uS at 2170 MHz, ss, 125 C). It costs 0.141 dB of insertion loss, which the sizing
       program's pure-capacitance island branch leaves out.
     - high
     - Measured, not mended: with the body nets' resistors shorted the switch reads 1.267 dB
       against 1.408 dB, and the program 1.261 dB. Body taps every 6 or 10 fingers
       (``-tap_fingers``) raised the loss to 1.468 and 1.451 dB at 480 um, because each tap adds
       junction and island area. The arms miss their 1.30 dB target.
     - ``doc/sp4t_sizing.md`` (attempts and what limits the loss).
   * - R14
     - Our own reduced extraction could drop the metal coupling and still hold half of Magic's
       capacitance, signing off a better loss.
     - high
     - As the plan: the reduced or scaled netlist is trusted only through ``sp`` at the nine
       points against Magic's netlist with the same resistor scaling (within 0.05 dB), each
       device's coupling at least 95% of Magic's, and a planted fault that removes the coupling.
     - ``make agreement`` in CI: ``sp`` at ss, 1.62 V, 125 C on the reduced netlist and on Magic's
       network of the same extraction converted with the same physics, gaps of -0.0085, +0.0097
       and -0.0039 dB in loss, isolation and S11, and each of the 24 devices keeping 100.0% of
       Magic's drain-source capacitance. The fault ``coupling_dropped`` is caught by the coupling
       comparison alone (20 of 24 devices under 95%). ``design/sp4t_arms/agreement.sh`` outside
       CI: every gap at the nine points within 0.014 dB (``doc/sp4t_sizing.md``). Tests
       ``agreement_*``.
   * - R15
     - The switch's benches and faults overrun the CI budget: 45 fault runs, and P1dB staircases
       of hundreds of CPU seconds each.
     - high
     - Short P1dB form by levels, 45 fault runs counted in the budget.
     - ``doc/ci_time.md`` (SP4T budget, measured P1dB cost on schematic and extracted arms).
   * - R16
     - Smaller bias resistors cost insertion loss.
     - high
     - Measured with ``sp`` at ss, 1.62 V, 125 C on 480 um arms
       (``design/sp4t_arms/bias.sh``): 12.5 kohm costs 0.051 dB and 8.3 kohm 0.126 dB on the
       extracted switch (0.109 and 0.211 dB on the schematic). Larger ones cost too on the
       extracted switch (50 kohm +0.030 dB, 100 kohm +0.102 dB). The resistors stay at 25 kohm.
     - ``doc/sp4t_sizing.md`` (attempts table).
   * - R17
     - The wiring budget sat below the contact floor with no margin.
     - medium
     - Targets of 1.30 dB for the arms and 0.10 dB for routing. The arms reach 1.408 dB, so the
       target is missed (row S11); the licon floor is about 2.1 ohm an arm at ss, 125 C.
     - ``doc/sp4t_sizing.md``.
   * - R18
     - A layout fault run on a copy would meet a reduced netlist built from the unpatched layout.
     - medium
     - Each layout fault's build remakes the extraction and reduction in its copy.
     - The width fault's build is ``make layout schematic reduced`` in its copy, so the copy's
       reduced netlist comes from three extractions of its own layout: caught at 1.788 dB at ss,
       1.62 V, 125 C, with 4 of the 9 points over the row (``signoff run signoff/sp4t.toml`` at
       commit c2311b4). signoff holds the reduced netlist's devices and ports to the schematic.

   * - R19
     - Our own netlist with resistor expressions such as ``{rcn*0.0042}`` is refused by signoff,
       which reads every value of an ``extracted`` netlist as a plain number, and a cell has only
       one ``extracted`` file.
     - high
     - As the review: the reduced netlist is the only ``extracted``, with plain values at the
       high resistor corner and plain tc1 and tc2; Magic's full network scaled the same way is
       the reference of the R14 check.
     - The reduced netlist is the only ``extracted``. Its resistors carry plain values at 27 C
       with tc1 and tc2 fitted through extractions at -40, 27 and 125 C with the high corner and
       the kit's temperature law (test ``reduce_case_tc``), and signoff reads it (pex: 6595 fF and
       820 resistors). Magic's network of each temperature, converted the same way, is the
       reference of the R14 check.
   * - R20
     - The stack fault cannot fail a 15 dBm row: the three-stack compresses above 21 dBm, the
       two-stack near 19 dBm.
     - high
     - The fault is judged against our own P1dB target row, at the level that the three-stack
       meets with margin and the two-stack misses, at the fewest points that tell them apart.
     - ``p1db_target`` (at least 20.5 dBm at ff, 1.98 V, 125 C): 22.14 dBm for the switch, 19.27
       dBm under ``stack_two``, whose build is ``make layout schematic reduced`` (``signoff run
       signoff/sp4t.toml`` at commit 48410d9). The two-stack and three-stack staircases are in
       ``doc/sp4t_sizing.md``.
   * - R21
     - On measured rates the switch's transients need about 114 CPU minutes in CI.
     - high
     - One edge each way from the operating point, about 100 ns, the stack fault at the fewest
       points, the reduced netlist's cost measured before the targets are fixed.
     - The switching bench has one edge each way from the operating point of the state it leaves,
       100 ns after the edge; the stack fault runs at one point. Per-run costs are in
       ``doc/ci_time.md``: 60 to 68 CPU-s a switching run, 104 to 164 a P1dB run, 187 for the
       target.
   * - R22
     - Once ``sp4t`` has a layout, every bench runs on the extracted netlist, and a P1dB run on
       Magic's rc network overruns the bench's 30 minutes.
     - high
     - The transient benches enter ``signoff/sp4t.toml`` only with the reduced netlist.
     - The transient benches run on the reduced netlist since commit 48410d9; a P1dB run costs 104
       to 164 CPU-s with runs of six fingers an instance and KLU (``doc/ci_time.md``), and the
       rows are met.
   * - R23
     - The honest estimate of about 1.58 dB added the junction's extra capacitance and the
       p-well's loss as if they were independent, where the junction seen through the p-well's
       resistance might cost up to 0.43 dB and put the arms near 1.9 dB.
     - high
     - Measured instead of estimated: the honest view (``tools/honest.tcl``) puts the
       kit's junctions on the island nodes of Magic's p-well network. The first drawing reads
       1.603 dB at ss, 1.62 V, 125 C, of which the p-well's resistance is 0.198 dB (against
       0.141 dB with Magic's linear well). The second drawing reads 1.290 dB, the p-well's part
       0.011 dB.
     - ``design/sp4t_arms/table.sh`` and ``split.sh``, ``doc/sp4t_sizing.md`` (Honest view,
       Second drawing).
   * - R24
     - Once ``signoff/sp4t.toml`` names the reduced netlist as ``extracted``, ``signoff extract``
       on it copies that file, so the reduction would feed on its own output, and on a clean clone
       the build would fail.
     - high
     - Magic's network comes from ``signoff/sp4t_magic.toml``, the same layout and schematic
       with ``parasitics = "rc"`` and no ``extracted``. The reduction, ``layout.sh``, the
       agreement check and the fault builds extract through it.
     - ``reduce.tcl`` stops on an input whose first line is not Magic's extraction and the
       agreement check on a reference that says it was extracted by the project (tests
       ``reduce_refused``, ``agreement_sp_refused``, ``agreement_coupling_refused``); the
       clean-clone CI run of commit c2311b4 started with no ``build/``.
   * - R25
     - An agreement check against the honest view would compare netlists that differ by design
       (the bias resistors' law, typical capacitance), so a correct reduction could fail 0.05 dB,
       and a coupling floor applied after a corner factor would pass a reduction that keeps 80%.
     - high
     - The reference is Magic's network of the same extraction, with the same resistor values and
       capacitors and the same junction capacitors on the same nodes, written by ``reduce.tcl``
       beside the reduced netlist. The coupling is compared within that extraction, before any
       factor. The honest view stays outside CI.
     - ``make agreement`` and ``design/sp4t_arms/agreement.sh`` (R14).
   * - R26
     - A binding row whose bench holds a cell without a layout fails with "has no layout yet", so
       the modulator's rows could not pass on a schematic top.
     - high
     - The OTA is drawn whole from the primitives and listed with its layout and schematic in
       ``signoff/dsm.toml``; its bench holds only drawn cells (``dsm_ota`` and
       ``dsm_int1_caps``). The loop lives in its testbench later.
     - ``signoff run signoff/dsm.toml``: both OTA rows met at the three corners on the extracted
       cells, DRC and LVS clean; the preamp comes with the comparator's issue.
   * - R27
     - A stack fault that remakes layout, extraction and reduction but not the schematic meets a
       three-device schematic, so signoff refuses the two-device netlist and the row errors, which
       is no catch.
     - high
     - The fault ``stack_two`` patches the layout and the schematic alike, and builds with ``make
       layout schematic reduced``.
     - Faults run of ``signoff run signoff/sp4t.toml`` at commit 48410d9: ``p1db_target`` fails
       with 19.2682 dBm.
   * - R28
     - The switch's budget was over its share at the plan's own targets and left out DRC, LVS, the
       extraction for the reduction and the coupling fault.
     - high
     - CI is planned to 90 CPU minutes and every run for the switch is counted in one table.
     - ``doc/ci_time.md`` (The switch's runs in CI): the clean-clone run at commit 13391b8, with
       the transient rows, took 66.1 CPU minutes and 36.0 minutes of wall on two cores, the switch
       58.2 of those minutes, 8 over its share. The OTA's 100-period integrator transient is timed
       there (77.4 CPU-s at tt on the extracted cells), and the SNDR record is left to the loop's
       issue.
   * - S12
     - Magic extracts the p-well to deep n-well junction as 0.12 fF/um2 of area and the deep
       n-well to substrate likewise, with no sidewall and no bias. At 1.62 V reverse, ss,
       125 C the kit's pw2dn gives 0.297 fF/um2 and 0.330 fF/um, and its ps2dn 0.043 fF/um2 and
       0.75 fF/um, so an island of the first drawing holds 254 fF against Magic's 91 fF. The
       signed-off insertion loss is 0.17 dB optimistic on the first drawing and 0.08 dB on the
       second for this alone.
     - high
     - The honest view replaces each of Magic's well capacitors by the kit's junction with its
       share of the layout's area and perimeter. The design is held to the honest figure, and a
       row that signoff passes and the honest view misses stands as ``honest:ROW``.
     - ``honest_junction_hand`` in ``tests/test_honest.tcl`` (the junctions of one island
       against the model's equations within 1%, with area and perimeter swapped 7 to 8% away),
       ``honest_case_shares``, and ``split.sh``.
   * - S13
     - ngspice 45 drops the model's tc on the kit's res_xhigh_po body, whose value holds v(), so
       every bias resistor keeps its 27 C value at -40 and 125 C (25085 to 25123 ohm at tt).
     - medium
     - The honest view uses a copy of the resistor with the kit's law written into the body's
       expression and the model's tc set to zero. At ss a 25 kohm resistor reads 34.08, 28.74
       and 22.11 kohm at -40, 27 and 125 C. It costs 0.028 to 0.032 dB at ss, 125 C.
     - ``split.sh`` (resistors row), ``doc/sp4t_sizing.md`` (Honest view).
   * - S14
     - Halving the metal coupling across each device was the issue's first lever. Every strip
       drawing that did it raised the wiring: 0.118 fF/um at 3.91 ohm against 0.249 fF/um at
       2.78 ohm on the 3 x 30 x 16 um stack, and wiring costs about 0.09 dB an ohm.
     - medium
     - Not drawn. On the honest netlist that trade costs 0.053 dB, and the cheapest one (source
       pads every 1 um, 0.200 fF/um at 2.98 ohm) is a wash. Of what remains, 0.070 fF/um is
       the li strips themselves.
     - ``design/sp4t_arms/levers.sh``; the strip probes were measured with
       ``make -C design/wiring SHAPES="3x30x16"`` on drawings that were not kept.
   * - S15
     - A second licon column halves the licon floor but widens every drain and source from
       0.28 to 0.62 um, 2.2 times the junction area.
     - medium
     - Not drawn: on the honest netlist it costs 0.039 dB on the first drawing and 0.011 dB on
       the second.
     - ``design/sp4t_arms/levers.sh`` (second_licon row).
   * - S16
     - Magic's island capacitance runs 4 to 21% above 0.12 fF/um2 of the drawn island, more on
       small islands. Our check of the honest view's capacitors held 20% and refused the 5-finger
       shunt arms of the second drawing (21%).
     - low
     - The check's bound became 40%, which still refuses a factor of 2 or the wrong cell. The
       extra is an edge term of about 0.03 to 0.04 fF/um that we did not trace; the honest view
       replaces it in any case.
     - ``honest_case_magic_rate`` (39% taken, 41% refused).
   * - S17
     - The gate and body resistors sat inside the p-well islands and over the deep n-well, so
       about half of each island and a third of the well held no device but added junction and
       p-well loss: 1.603 dB honest on the first drawing.
     - high
     - Second drawing: the resistors sit over the substrate outside the deep n-well's ring and
       reach the devices on met2, and each island holds only its device and taps. Honest
       1.290 dB, which meets the 1.30 dB target.
     - ``design/sp4t_arms/table.sh`` on the kept drawing; every ``switch_stack`` set through
       ``signoff run signoff/primitives.toml``; random draws at seeds 11 and 13.
   * - S18
     - Magic wrote the SP4T's GDS without the URPM implant (79/20) in its arm cells, when each arm
       had had its own GDS written earlier in the same session. Every arm resistor then extracted
       as res_generic_po, and LVS failed on 72 resistors.
     - high
     - ``layout/blocks/write_gds.tcl`` writes sp4t's GDS in a Magic of its own, after the build
       has saved the .mag files. Reading the cells back with ``flush`` in the same session did
       not help.
     - ``signoff run signoff/sp4t.toml``: LVS matches 104 devices and 15 ports.
   * - S19
     - The series width fault was caught at one point only, by 0.035 dB: the halved arms read
       1.535 dB at ss, 1.62 V, 125 C on Magic's extraction, and 1.5 dB or less at the other eight.
       A kinder extraction or a better drawing could leave it uncaught.
     - medium
     - On the reduced netlist, whose wiring and junctions are the slow, hot ones, the halved arms
       read 1.788 dB at ss, 1.62 V, 125 C and miss the row at 4 of the 9 points.
     - Faults run of ``signoff run signoff/sp4t.toml`` at commit c2311b4.
   * - S20
     - The switch's routing costs about 3 dB of isolation: 24.2 dB worst on the extracted switch
       against 27.2 dB for the eight arms alone.
     - medium
     - Traced, not mended: on Magic's network at ss, 1.62 V, 125 C, every VSS resistor scaled by
       1e-4 raised isolation from 22.67 to 25.79 dB, where the RF nets moved it by 0.12 dB and the
       gates by 0.001 dB. The shunt arms return to the VSS pin through the guard ring, and the
       grounded throws share that resistance. A lower-resistance return for the shunt arms is the
       lever; isolation keeps 2.7 dB to its row on the reduced netlist.
     - ``design/sp4t_arms/scale_nets.sh``, ``doc/sp4t_sizing.md`` (The laid-out switch).
   * - S21
     - A seeded draw (``tools/random_sets.tcl 515151 10``) gave a ``ptap_ring`` of three contact
       rows at a gap of 14.2 um that failed LU.2 in Magic's full deck, though our count put its
       device 14.88 um from the contacts. Magic measures LU.2 from the contact cuts that it reads
       back from GDS, and it cuts a contact area more than one cut wide on an array centred on
       the whole connected area, keeping the cuts that fall inside. The band of three rows came
       out with two rows under the device, the inner one missing, 15.085 um from the device.
     - high
     - Each contact row of a tap loop is drawn as a loop of its own, one cut wide, which Magic
       cuts exactly across its width, so every row is cut and the bound of 14.915 um holds for any
       number of rows. Only the cells whose rings have two or more rows changed. The switch's
       cells, whose rings have one, came out identical apart from Magic's timestamps. The other
       bounds of this kind were checked against the cause: ``switch_stack`` measures LU.2.1 from
       body taps one cut wide, ``matched_pair`` and ``current_mirror`` from rings of one row, and
       ``dnw_ring`` holds no diffusion that its n-tap must reach. Pairs and mirrors of both types
       built at their widest accepted width were clean in DRC and LVS.
     - Regression sets ``ptap_ring_edge1`` (the set found) and ``edge2`` (the same box at the
       largest gap), judged by ``signoff run``; ``input_ptap_gap_far_rows3`` and
       ``input_edge_ptap_gap_inside_rows3``; ``ring_check_contact_rows`` for the ring check,
       which now takes a contact loop a row.
   * - S22
     - Every figure of the sp bench on an extracted switch moved by up to 0.007 dB of loss, 0.05
       dB of isolation and 0.03 dB of S11 when any group of resistors was scaled by 1.0001. Every
       device sat at exactly zero drain-source voltage, where the kit's nfet takes its source from
       the sign of a rounding residue near 1e-21 V, and an off finger's drain admittance at 2 GHz
       differs by about 12% between the two signs.
     - high
     - The sp bench holds RFC 2 mV and each throw 1 mV above VSS, so every device has a definite
       sign; the same perturbations then moved the figures by under 0.0001 dB. The figures that
       signoff judged on Magic's network before, 1.112 dB among them, carried the rounding.
     - ``doc/sp4t_sizing.md`` (Rounding at zero drain-source voltage); the agreement check's gaps,
       which are now repeatable to 0.0001 dB.
   * - S23
     - The reduced netlist keeps each of the 492 fingers with its own body, because joining
       neighbouring bodies moved S11 by 0.06 dB. A five-level P1dB staircase on it takes 831
       CPU-s, 5.5 times the 150 CPU-s target, and sp 5.8 CPU-s against 5.
     - high
     - None in this release; the transient issue fixes its levels and points from the measured
       figure, or takes a coarser netlist at a measured cost.
     - ``doc/ci_time.md`` (The switch's runs in CI).
   * - S24
     - The reduced netlist reads about 0.009 dB less loss than Magic's network at every point,
       because each device's fingers share one node on the drain and source nets. The figure
       signoff judges is that much kind against Magic's network with the same physics.
     - low
     - Written down, not changed: it is a fifth of the agreement limit, and the reduced netlist
       reads 0.003 dB more loss than the honest view at ss, 1.62 V, 125 C.
     - ``design/sp4t_arms/agreement.sh``, ``doc/sp4t_sizing.md``.
   * - S25
     - A P1dB staircase on the reduced netlist with each finger apart cost 831 CPU-s, 5.5 times
       its target, so nine points would not fit CI.
     - high
     - Runs of up to six neighbouring fingers along the body chain become one instance each way
       round, with the body on the run's middle finger, and every simulation uses KLU: 104 to 164
       CPU-s a P1dB run. The agreement gaps grew from 0.013 to 0.027 dB at worst.
     - ``design/sp4t_arms/agreement.sh`` and ``doc/ci_time.md``; tests ``reduce_case_runs`` and
       ``reduce_case_resistors``.
   * - S26
     - Magic numbered a deep n-well's junction node n986 at 27 C and n985 at 125 C in the
       two-stack switch, so the reduction's three extractions had other terminals and the stack
       fault's build stopped.
     - high
     - Each deep n-well junction node is named by the bodies and VSS across its junctions; two
       nodes with the same junctions stop the reduction.
     - Tests ``reduce_case_renumbered_well`` and ``reduce_case_twin_junctions``; the stack fault's
       build in the faults run.
   * - S27
     - At 6 and 12 dBm a tone the two-tone products rose 6:1, not 3:1, and at 0 dBm they met the
       simulation's floor near -90 dBc, so the intercept held only between.
     - medium
     - The short form steps from 3 to 9 dBm and refuses slopes outside 1:1 within 0.1 and 3:1
       within 0.3. The usual rule of P1dB + 9.6 dB does not hold for this switch (43 to 48 dBm of
       intercept against about 32).
     - Tests ``iip3_cubic`` and ``iip3_linear_refused``; ``doc/sp4t_sizing.md`` (Transient rows).
   * - S28
     - A fourier window of the P1dB bench that ended on the next level's step read 143 dB, from
       the cubic interpolation across the tiny steps there, and the guard refused the level, so a
       correct switch got no figure.
     - medium
     - The windows end a cycle before the level does.
     - Every level of the signoff run of commit 48410d9 settled within 0.026 dB.
   * - S29
     - A transient that stops short (the honest view's at tt, 27 C stopped at 275 ns) could leave
       the extraction reading the last data it has.
     - medium
     - Each transient bench gives no figure where its transient ends before its stop time.
     - Test ``transients_stopped_short``.
   * - S30
     - The reduced netlist's bias poles are largest at 125 C (30.9 ns at ss), the honest view's at
       -40 C (34.8 ns at ss), because ngspice simulates the bias resistors without their
       temperature law; the P1dB guard at -40 C looks back about 15% less far than it would on
       silicon.
     - low
     - Written down, not changed: the honest view's P1dB at -40 C settles too
       (``design/sp4t_arms/junction_p1db.sh``).
     - ``doc/sp4t_sizing.md`` (The junction).
   * - S31
     - The switch's drawing joins a shunt arm's drain bus to its series arm's source bus only
       where they line up, as with stacks of three; with stacks of two the throw was open in LVS.
     - medium
     - met4 spans both buses where they differ in height; the three-stack layout came out
       identical. The two-stack switch still fails met5.2 in DRC, and is built only as the stack
       fault.
     - Faults run (``stack_two`` builds and fails ``p1db_target`` with a value).
   * - S32
     - With the two tones 1 MHz apart (the full form, outside CI, tt, 27 C) the products rose 3.74
       dB a dB between 3 and 9 dBm a tone, outside 3:1 within 0.3, so the bench gave no figure;
       each level's own intercept was 44.5 and 42.3 dBm against 46.0 dBm at 20 MHz.
     - low
     - Written down, not changed: the short form's intercept is an upper estimate for tones closer
       than the bias poles (near 6 MHz), and both lie far above the 24 dBm stretch row.
     - ``doc/sp4t_sizing.md`` (Second methods).
   * - S33
     - The OTA's first sizing (sink 1:20, second stage of 24 fingers, a 15.6 um Miller unit)
       settled in 17.44 ns on the falling step at ss, 1.62 V, 125 C on its extraction, over the 17 ns
       row, with the gain row met by 15.6 dB.
     - high
     - A second pole too near the first. More second-stage current (1:24, 29 fingers) and a larger
       Miller unit (17 um) moved it up; a smaller Miller capacitor or more tail current made the
       settling worse.
     - ``signoff run signoff/dsm.toml``: 12.18 ns at ss, 125 C, 54.4 degrees of phase margin on
       the phase-2 load (``doc/dsm.md``).
   * - S34
     - The OTA bench's open-loop servo of 1e9 H and 1e9 F sits in the same deck as the settling
       transient, and under ngspice's default solver it stopped that transient at its first step.
     - medium
     - The transients set the servo to 1 H and 1 F; the gain runs keep 1e9.
     - Test ``dsm_ota_trial_cell`` and the stopped-transient case of the OTA tests.
   * - S35
     - On signoff's extraction of the drawn OTA, one transistor a finger, a 100-period transient of
       the first integrator took 77.4 CPU-s at tt against 16.6 on the schematic cells, so the plan's
       SNDR record of 4096 periods after 256, with two OTAs, would take about 100 CPU minutes a
       corner.
     - high
     - Written down for the loop's issue, which must shorten the record, join the fingers in the
       netlist it simulates, or both, before it fixes the SNDR bench.
     - ``doc/ci_time.md`` and ``doc/dsm.md`` (Cost).
   * - S36
     - The second integrator's feedback factor is 0.54 against the first's 0.79, so its OTA settles
       more slowly (13.4 against 9.3 ns by the single-pole estimate), and the settling row names
       only the first.
     - medium
     - Written down; the loop's bench will show it.
     - ``design/dsm_sizing.tcl`` prints both.
   * - S37
     - The comparator's first preamp (the OTA's 1:4 tail, a 1:4 sink) decided 3 mV after 200 mV
       of the other sign in 16.2 ns at ff, 1.98 V, 125 C on its extraction, against a phase 1 of
       18.2 ns, because its first stage recovers slowly from the rail; the schematic read 12.6 ns.
     - high
     - Both mirrors at 1:6: 11.7 ns worst of the nine points. Our own row ``preamp_decision`` (at
       most 17 ns at the three corners and three temperatures) holds it.
     - ``signoff run signoff/dsm.toml``; ``doc/dsm.md`` (Comparator).
   * - S38
     - The size of input that the comparator must decide was not set by the plan.
     - medium
     - ``design/dsm_sizing.tcl`` runs the ideal loop with a comparator that keeps its last
       decision within a dead zone: 3 mV costs 0.9 dB of SQNR, 10 mV 4.1 dB. The preamp is held
       to 3 mV.
     - Test ``dsm_sizing_loop_dead_zone`` (four samples by hand, a zone just at and just past
       the second integrator's 0.1 V).
   * - S39
     - Our primitives' schematic netlists give a device of m fingers one mismatch draw for all of
       them, with the kit's mult left at 1, so a Monte Carlo on a schematic netlist overstates a
       device's threshold sigma by the square root of its fingers.
     - medium
     - Written down: signoff's Monte Carlo runs on the extraction, where every finger is a device
       with its own draw (the preamp's 30 samples give 1.92 mV against 2.01 mV by Pelgrom). The
       schematic netlists are used only where the mismatch does not matter, as in the planted
       offset test.
     - ``doc/dsm.md`` (Offset).
   * - S40
     - The agreement check's ``sp`` took any reference whose first line held "Magic's rc
       network". The reduced netlist's own first line holds that text too, so the reduced
       netlist handed as its own reference passed with a gap of 0.0000 dB; a build step that
       hands the check the wrong file would pass unseen (R24 in another form). Found at review
       on a clean clone of e13214d.
     - high
     - ``sp`` now asks of the reference exactly the first line that ``tools/reduce.tcl`` writes
       on Magic's network converted at the run's temperature (one procedure writes it and
       ``tools/agreement.tcl`` asks for it), of the reduced netlist the reduction's own first
       line, and refuses two inputs with the same text, before any simulation.
     - Tests ``agreement_sp_reduced_twice`` (the review's case), ``agreement_sp_refused`` (the
       reduced netlist as reference, a reference whose first line was changed, one of another
       temperature, the same file twice, a copy of the same text) and ``agreement_sp_inputs``
       (the pair the reduction writes is accepted).
   * - S41
     - The coupling comparison failed a device only below 95% of Magic's drain-source
       capacitance, so a reduced netlist with twice or twenty times Magic's coupling printed
       "200.0% pass". An elimination step that counts a capacitor twice makes exactly that
       error. Found at review on a clean clone of e13214d.
     - high
     - Two-sided: each device's share of Magic's must lie from 95% to 105% (the reduction
       keeps 100.0% on every one of the switch's devices).
     - Test ``agreement_coupling_limit`` (96%, 104% pass; 94%, 106%, 200% fail) and
       ``agreement_coupling_refused`` (one file twice); the planted fault ``coupling_dropped``
       still fails on the low side.
   * - S42
     - A transistor-level loop on signoff's extraction, with one transistor a finger, cost about
       6 ms a time point, so the SNDR record of 4352 periods would take some 100 CPU minutes a
       corner.
     - high
     - ``signoff/dsm.toml`` names our own netlists, Magic's extraction with each device's
       fingers joined (``tools/join_fingers.tcl``), with m and the kit's mult set to the finger
       count so that a device's threshold spread is that of its fingers in parallel. They give
       the OTA's and the preamp's figures to every printed digit, and a time point costs about
       0.7 ms.
     - Tests ``join_fingers_*``; ``doc/dsm.md`` (Results, Offset).
   * - S43
     - The first drawing of the loop reached 63.1 dB at ss, 125 C, limited by a second harmonic
       at -67.8 dBc that neither OTA's supply, its bias nor the second integrator's switches
       moved.
     - high
     - The first integrator's VCM switch halved and its input switch tripled, because the VCM
       switch's charge divides through the input switch's input-dependent resistance: 78.02 dB
       at ss. The gate edges stay at 100 ps; 200 ps made the harmonic 6 dB worse.
     - ``signoff sim signoff/dsm.toml sndr``; ``doc/dsm.md`` (Switches).
   * - S44
     - The SNDR bench's transient holds no device noise, so its SNDR leaves out the OTAs' and the
       comparator's noise.
     - medium
     - Written down, and the noise budget adds the first OTA's from an ngspice noise analysis:
       73.0 dB at tt and 72.3 dB at ss with it, against 80.22 and 78.02 dB without.
     - ``design/dsm_loop/ota_noise.sp``; ``doc/dsm.md`` (Noise budget).
   * - S45
     - One SNDR run costs about 525 CPU-s a corner, timed three at once, against the plan's 300,
       so the modulator takes about 28 of CI's CPU minutes against its 22.
     - medium
     - The modulator's sign-off runs beside the switch's in ``make signoff``, so that the two
       cores stay busy; ``doc/ci_time.md`` counts every run.
     - The clean-clone CI recorded in ``doc/ci_time.md``.
   * - S46
     - No document gave the RF ports' DC level or named IIP3 as the reduced netlist's.
     - medium
     - The pin table sets 0 V DC with its reason, and IIP3 names its netlist.
     - Documents only, nothing run.
