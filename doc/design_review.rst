Design review of the first plan
===============================

The first plan of the library and the band 7 driver was reviewed before any layout existed, on
schematic-level devices with the kit's models. Its twelve findings (DR1 to DR12) are kept here with
what the project did about each and which test or run covers it. A second round of review added
DR13 to DR27, which follow DR12 in the table, the ones about the driver with what its sizing script,
schematic and fixture cover and the pending row that holds the rest. The
repair of the transistor and cascode for current and gate access found five faults, which fall under
DR18, DR19 (three rows) and DR23. A third round drew 350 random parameter points of the primitives
through the sign-off's DRC and LVS and ran the kit's own decks on 27 cells, and its four findings
(DR28 to DR31) follow DR26. DR32 came with the compression benches, DR33, DR35 and DR36 of a
fourth round with the sizing study, and DR37, DR38 and DR42 of a fifth round with the driver's
variants and the repair of the held bench. A second reading of the plan added four cases about the
testbench fixture, listed after them.

The coupling figures below come from ``signoff extract`` with ``parasitics = "rc"`` on the stack
cascode wf 4, nf 32, n 3, read with ``python -m beamlay.extracted``. Before the repair it was drawn
at b47a2c5 for the 0.8 um wiring of that time; after it, at d97161b for 25 mA.

Most findings concern the driver, its sizing script and its benches. Where a part was not built
when a finding was written, the table states the fix that the part must carry and names the row of
``signoff/pending`` that stays open until it is built. Nothing in this table was covered by a run unless the run is
named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 34

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A cascode gate at 1.0 V leaves the middle node near 0.25 V, so M1 sits at the edge of
       triode and P1dB drops to about 0 dBm at typical.
     - The cascode gate is tied to VDD, and the sizing script checks that M1 and M1R keep 0.1 V
       of Vds over saturation at every corner.
     - Built in ``blocks/driver/driver.sch`` (RG feeds the cascode gate from VDD) and in step 7 of
       ``blocks/driver/sizing.py``, which exits naming the step when M1 or M1R has less than 0.1 V
       over its saturation voltage at any corner. In the sizing run that wrote the committed
       ``blocks/driver/sizing.json``, which a rerun at 872ea51 wrote again unchanged, the margins
       were 0.40 to 0.45 V for M1 and 0.30 to 0.33 V for M1R, with the middle node at 0.592 to
       0.610 V. The quiescent bench prints the middle node (``mid_v``), and the p1db row is judged
       on the extracted driver.
   * - DR2
     - serious
     - A width sized for the quiescent current caps the fundamental current near Iq, so 128 um
       in class A gave at most 4.5 dBm at the drain.
     - The width is sized for the peak current at the drain's trough from a DC sweep at
       slow_hot, and the stage is biased near threshold.
     - Built in steps 2 to 4 of ``blocks/driver/sizing.py``: the swing from the knee and the Vds
       budget, Ropt and the peak current from the load line, and the width that carries that peak at
       the trough from a DC sweep at slow_hot. ``tests/test_driver_sizing.py`` holds step 3 against
       a hand calculation and step 4 against a target that cannot be met. The compression bench
       judges the p1db row on the extracted driver, with the figures in DR15.
   * - DR3
     - serious
     - A choke with series resistance at Q = 5 drops 0.2 to 0.6 V of DC headroom.
     - Every fixture inductor is an ideal L with 5 \|X(2.5 GHz)\| in parallel, and every capacitor
       an ideal C with \|X(2.5 GHz)\| / 5 in series.
     - Built in ``benches/fixture.spice``. ``tests/test_fixture.py`` measures each element with its
       loss resistor by .ac at 2.5 GHz and holds Q at 5 (10 for the supply inductance) within 1 %,
       the choke's DC resistance under 1 ohm, and fails the fixture with the choke drawn at Q = 10.
   * - DR4
     - serious
     - RB = 10 kohm on about 4.2 pF gives a 42 ns bias pole, which fails the kick row of a stable
       driver.
     - Every pole of the bias path stays under 5 ns at slow_hot (RB of 1 to 2 kohm, CIN near
       1 pF, no divider on the cascode gate).
     - RB comes out of step 7 of the sizing script (1060 ohm), CIN is 1 pF and the cascode gate has
       no divider. The slowest pole is held under 4 ns at slow_hot, as in DR22. The kick bench
       judges the kick row on the extracted driver, with the figures in DR22.
   * - DR5
     - serious
     - Uncontacted middle islands of a stacked cascode each extract as a net of their own and fail
       LVS against a schematic with one middle node.
     - Built in ``beamlay/cascode.py``. Every middle strip carries contacts and a Metal1 strip,
       which rises through Via1 and a Metal2 riser to a Metal3 band over its row, and the bands join
       on one Metal3 link. Until the repair of DR19 the strips hung off a Metal1 strap below the row,
       across the G1 gates.
     - LVS of the cascode cases at (nf, n) = (1, 1), (2, 1), (16, 4) and (64, 2) with wf = 2 um in
       ``signoff run signoff/driver.toml``. The unit tests
       ``test_middle_strips_are_contacted_and_joined_on_one_band`` and
       ``test_cascode_extracts_two_devices_on_one_middle_net`` (the kit's LVS deck finds one MID
       net). LVS of the driver passes in ``signoff run signoff/driver.toml``.
   * - DR6
     - serious
     - Halving Nf of M1 alone cannot be drawn in a stack that shares its diffusion.
     - The cascode takes one ``nf`` for both devices, so the stack has one ``nf`` in
       ``sizing.json`` and the planted patch halves it.
     - The shared ``nf`` is built into ``cascode()``, and ``tests/faults/halve_cs_fingers.patch``
       halves it. At 872ea51 the compression bench held P1dB of the patched schematic at 7.72, 6.42
       and 8.11 dBm at typical, slow_hot and fast_cold, against 8.13, 7.54 and 8.18 dBm unpatched,
       with 2.5 to 2.7 dB less small-signal gain. The halved stack still reaches the drain swing that
       Ropt sets, only at 1.6 to 2.4 dB more drive, so P1dB stays over the 4 dBm row and no
       ``[[fault]]`` entry is added. The patched layout does not build either, because the halved
       stack would put 1.14 mA on a diffusion strip against the 0.6 mA of its Metal2 drain strip
       (``beamlay:fault:halve_cs_fingers``).
   * - DR7
     - serious
     - A ring check that only looks for loops in the flattened layout passes a ring opened on one
       side, because a U has no hole.
     - Built in ``beamlay/rings.py``. Each instance of a ``guard_ring`` cell is flattened on its
       own and must hold exactly one p+ loop and one Metal1 loop, and every NMOS gate must lie
       inside a closed p+ loop.
     - ``tests/test_rings.py`` (a closed ring passes, each of the four sides removed in turn
       fails, a Metal1 gap alone fails, an NMOS outside every ring fails, a garbled GDS fails).
       ``make rings`` on the guarded cases, and the ``open_guard_ring`` fault of
       ``signoff/driver.toml``, which applies ``tests/faults/open_guard_ring.patch`` to a copy and
       requires ``make rings`` to fail there.
   * - DR8
     - serious
     - Thirty transients a corner on the finger-by-finger extracted netlist take about
       48 minutes before DRC, LVS and extraction.
     - One stepped transient a corner of about 55 ns at 5 ps or less, which relies on DR4.
     - Built as DR15 left it: the compression bench runs one stepped transient a corner (55.6 ns)
       only to place five held drives of 40 ns at 10 ps, and the kick bench runs the same sweep and
       six runs of 45.2 ns. In the clean clone's ``.ci/run`` at 872ea51, held to two cores, the
       specification's benches on the extracted driver took 45.3 minutes of its 53.9. That is over
       the plan's 35 minutes for the sign-off and inside the 60 of CI, and it is not cut yet.
   * - DR9
     - minor
     - A 1:5 common-centroid mirror has no centre, while the doubled 1:10 could be drawn.
     - Ratios are given in units as m:k, 2:5 for the design and 2:10 for the fault, and a ratio
       with no common-centroid pattern raises ``ValueError``.
     - Built in ``beamlay/mirror.py``. ``pattern(m, k)`` and, for ratios that need rows,
       ``arrange()`` lay the units out symmetrically, the odd count taking the centre unit, so a
       ratio whose counts are both odd raises ``ValueError`` before anything is drawn.
       ``tests/test_mirror.py`` checks the centroids and that 1:5, 5:1, 1:1 and 3:7 raise. The
       sizing script chose 2:7 for the driver, and the ``bias_mirror`` block takes its ratio from
       ``blocks/driver/sizing.json``. DRC and LVS pass in ``signoff run`` on the mirror cases and on
       ``bias_mirror`` at 2:7. The ``double_mirror_ratio`` fault of ``signoff/driver.toml`` patches
       the ratio to 2:14 and is caught by the iq row on the extracted driver (15.90 to 15.98 mA
       against the 12 mA row in the clean clone's ``.ci/run`` at 872ea51).
   * - DR10
     - minor
     - 21 pF of MIM at 1.5 fF/um2 leaves no area margin in 20,000 um2.
     - The cascode decoupling merges into CVDD, leaving about 13 pF, with every unit under the
       5,625 um2 of rule Mim.g.
     - In part. ``decap.check_unit()`` refuses a unit over Mim.g, and also one over the kit's
       8 pF for a single cap_cmim, which binds first for a square unit (72.9 um is the largest).
       ``tests/test_decap.py`` holds units just past each limit, and the case
       ``decap_w72p9_l72p9_r1_c1`` passes DRC in sign-off. The driver's 13 pF and its area wait
       for its layout (``beamlay:block:driver_layout``, the area stretch row).
   * - DR11
     - minor
     - The operating-point printout gave cgg = 67 fF where an .ac run gave 354 fF.
     - The sizing script reads capacitances from .ac or .sp runs only.
     - Built in step 5 of ``blocks/driver/sizing.py``, which reads Cgg, Cgd, gm and gds from two .ac
       runs. ``test_gate_capacitance_from_ac_agrees_with_the_charge_of_a_ramp`` holds Cgg within 5 %
       of the gate current of a slow 10 mV ramp in a transient at one bias point (about 1.4 fF per
       um).
   * - DR12
     - minor
     - An idle branch with a grounded cascode gate sees about 1.85 V across M2.
     - Branches are switched at the common-source gate only.
     - Later release (``beamlay:release:branch_combined_driver``).
   * - DR13
     - serious
     - With bias fed through lossless elements the bare stack had k of 0.29 to 0.33 at its own pins,
       while the loss of the Q = 5 fixture made the ports read k above 1.
     - k and \|delta\| are taken on both planes and the worse is reported, and the cell carries ROUT
       (250 ohm, 200 ohm since the layout) from OUT to the cascode gate.
     - ROUT is drawn in ``blocks/driver/driver.sch`` and sized by the sizing script (w 4 um for
       its RF current). ``benches/sp.spice`` runs the driver through the fixture and at its own
       pins with ideal bias feeds, and ``beamlay/rf.py`` reports the worse plane. At 46ce99d
       ``signoff sim signoff/driver.toml sp --schematic`` gave k 1.24 to 1.44 on the cell plane
       and 3.75 to 4.28 through the fixture, and \|delta\| 0.67 to 0.68 on the cell plane. The k
       and delta rows are judged on the extracted driver. At e86ac48 ``signoff sim
       signoff/driver.toml sp`` gave k 1.154 to 1.328 on its cell plane and 3.22 to 3.87 through
       the fixture, and \|delta\| 0.553 to 0.566 on the cell plane, over the three corners and the
       three supply inductances. ``tests/test_rf.py`` holds k and \|delta\| against scikit-rf.
   * - DR14
     - serious
     - With the cascode gate and ROUT returned to VDD, 0.4 nH of supply inductance and 10 pF on chip
       resonated at 2.52 GHz and k fell below 1.
     - The cascode gate is fed from VDD through RG and decoupled by CG to VSS, and ROUT returns to
       the cascode gate.
     - Drawn so in ``blocks/driver/driver.sch`` (RG from VDD to g2, CG from g2 to VSS, ROUT from OUT
       to g2), which ``tests/test_driver_netlist.py`` holds device by device.
       ``benches/fixture.spice`` feeds the VDD pin through 0, 0.4 or 1 nH at Q = 10 (``lsupply``).
       The sp bench runs both planes at each inductance. In the run of DR13, k on the cell plane
       moved by at most 0.001 and the gain by at most 0.001 dB between 0 and 1 nH at every corner,
       so CVDD needs no damping resistor. On the extracted driver at e86ac48 k on the cell plane
       moved by at most 0.015 over 0, 0.4 and 1 nH (1.313 to 1.328 at fast_cold) and the gain by
       under 0.001 dB. The kick bench runs at 0 and 1 nH. At 872ea51 its decay ratio differed
       between them by at most 0.0030 on the schematic (OUT at fast_cold) and 0.0051 on the
       extracted driver in the clean clone's ``.ci/run`` (OUT at typical), against the 0.1 row.
   * - DR15
     - serious
     - A stepped sweep read P1dB 0.15 to 0.21 dB high, and RF rectified in the replica gate sagged
       the M1 bias, so the planned cell held only 2.86 dBm at slow_hot.
     - The stepped sweep only locates compression and the figures come from held drives, CGR holds
       the replica gate at AC ground, and the stack is sized for the peak current.
     - CGR (2 pF) is drawn in the schematic. The sizing script sizes the stack from the peak current
       (steps 3 and 4). The compression bench (``beamlay/compression.py``) takes its figures from held
       drives of 40 ns that its stepped sweep places. At 872ea51 it held P1dB at 8.13, 7.54 and
       8.18 dBm on the schematic at typical, slow_hot and fast_cold, where the sweep's own 1 dB
       point read 7.93, 7.33 and 7.94 dBm, so on this driver the sweep reads 0.20 to 0.24 dB low,
       not high. On the extracted driver, in the clean clone's ``.ci/run`` at 872ea51, the held
       figures were 7.40, 6.90 and 7.39 dBm and the sweep's 7.22, 6.71 and 7.18 dBm. The
       halve_cs_fingers fault does not bite (DR6).
   * - DR16
     - serious
     - A driver dividing by two at the P1dB drive passes the decay ratio, because both kick runs
       share the locked oscillation.
     - Before the pulse, every 400 ps period of the undisturbed run must repeat within 1e-3 of the
       node's half swing at three nodes, or the figure is 1.
     - Built in ``beamlay/kick.py``, which compares each sample of the last ten periods before the
       pulse with the one a period and two periods earlier. ``tests/test_kick.py`` gives a clean drive
       (under 1e-9), a subharmonic at -60 dBc (2e-3 over one period, under 1e-6 over two), a drift
       (twice as large over two periods) and a drawn run that divides by two, whose ratio is 1. At
       872ea51 the largest one-period figure was 3.4e-4 on the schematic (``mid`` at fast_cold and
       0 nH) and 7.3e-4 on the extracted driver in the clean clone's ``.ci/run`` (``mid`` at
       typical and 1 nH), under the 1e-3 that sets a run's ratio to 1.
   * - DR17
     - serious
     - 125 of 500 random points failed DRC (CntB.a1, CntB.b, CntB.b2). Mirrored rows share a gate
       bar, a fold gives the first rows one finger more, and each of two rows of unequal length
       centred its own contact array on the shared bar, so the squares overlapped into bar
       contacts.
     - Built in ``beamlay/mos.py``, used by the transistor and the cascode alike. The rows hand
       their bars to ``draw_bars()``, which merges the spans of every bar at the same place and
       draws one poly bar with one contact array. The mirror and the period of the rows are kept
       as doubled coordinates, so a shared bar lands on the same database units from both rows.
     - DRC and LVS in ``signoff run signoff/driver.toml`` of the six failing points as cases:
       nmos wf 6.42 nf 62 n 1 l 0.915, nmos wf 3.41 nf 63 n 7 l 0.35, pmos wf 3.01 nf 63 n 4
       l 0.545 with one gate end, the cascodes nmos wf 1.53 nf 59 n 1 and pmos wf 0.835 nf 31 n 2,
       and the guarded cascode wf 1.565 nf 43 n 2. Drawn with the code before the fix, all six
       failed CntB.a1, CntB.b and CntB.b2 in ``signoff run --only drc``. The unit test
       ``test_shared_gate_bars_carry_single_contacts`` draws a longer row below and above a shorter
       one for both kinds and the cascode, and requires every contact to be one square of Cnt.a;
       it failed on the code before the fix.
   * - DR18
     - serious
     - The drain and source straps and buses were 0.8 um wide whatever the device. At the limits of
       the SG13G2 Process Specification (section 2.15) a Metal3 drain strap or Metal4 source strap
       carried 1.6 mA and a drain bus shared by two rows 3.2 mA, while the driver's stack draws 18 to
       22 mA on average at P1dB.
     - Built in ``beamlay/mos.py`` for the transistor and the cascode. Both take the design
       ``current`` in mA, and ``Wiring`` sizes every bus, strap and plate for its share against the
       table of limits in ``beamlay/tech.py``. A strap or bus widens past 0.8 um and climbs a metal
       where it would pass 2 um, up to TopMetal1 for the straps and Metal5 for buses and plates.
       What the finger pitch and ``wf`` fix raises ``ValueError`` naming ``current``. The module
       fails at import when the table lacks a layer its paths use. The stack at 25 mA has buses of
       2.085 um on Metal2 to Metal5, straps of 1.64 um up to TopMetal1, and area 880 um2 against
       721 um2 before (the sign-off's area figures at d97161b and b47a2c5).
     - ``tests/test_current.py``. It connects the drawn cell with KLayout, measures the smallest cut
       count and the narrowest metal of every level of the D and S paths (strips, plates, buses and
       straps), and holds them against the current at 20 mA (nmos wf 4, nf 32, n 3), 25 mA (the
       stack and cascode wf 2, nf 32, n 6) and two small points. It also checks that 1.601 mA widens
       a 0.8 um strap to 0.805 um, that 3.205 mA raises the bus to 0.805 um, that 4.01 mA makes the
       drain strap climb to Metal4, that a current just past the contacts, the Metal2 strip or the
       plate raises, that negative, zero and non-numeric currents raise, and that a table without
       Via2 fails at import. DRC, LVS and extraction of the three cases in ``signoff run``.
   * - DR19
     - serious
     - The cascode's G1 was contacted on the bottom bar only, beyond the middle strap, so every G1
       finger ran 0.62 um of poly past the active area before its first contact (G2 0.36 um), near
       76 ohm for a finger of 2 um.
     - Built in ``beamlay/mos.py`` and ``beamlay/cascode.py``. Every gate of the cascode has a poly
       pad of its own with its contact Cnt.e (0.14 um) from the active area where ``wf`` leaves the
       strips room: G1 below the row, on the side away from the drain bus, and G2 above it.
     - ``test_each_gate_is_contacted_at_the_nearest_rule_distance`` measures 0.14 um for G1 and G2
       on the drawn stack. DRC and LVS of the ten cascode cases and the two guarded ones.
   * - DR19
     - serious
     - The middle strap crossed every G1 finger. G1 to MID was 27.6 fF in the stack before the
       repair, which the cascode's gain from G1 to MID roughly doubles at the input.
     - The middle strips rise on Metal2 to a Metal3 band between the G2 pads and the drain bus, and
       the bands join on a Metal3 link on the left, where MID is now pinned. Nothing of MID lies
       between a gate and its contacts.
     - ``test_middle_strips_are_contacted_and_joined_on_one_band`` (every middle diffusion reaches
       the MID band through contacts, Via1 and Via2, at the four points of DR5) and
       ``test_no_middle_or_drain_metal_lies_between_g1_and_its_contacts``. G1 to MID of the stack is
       3.6 fF after the repair, and
       ``test_drain_to_input_gate_wiring_of_the_stack_stays_under_a_femtofarad`` holds it under 5 fF.
   * - DR19
     - serious
     - Magic gives the poly inside a device no resistance, and the kit's model adds gate resistance
       only in its RF mode, so neither the sign-off nor the model sees the poly of our gates.
     - ``mos.gate_resistance()`` and ``cascode.gate_resistance()`` give each gate net's effective
       resistance from the geometry the cell draws, as poly, contacts and Metal1 bars in series.
       For the stack at 25 mA G1 is 3.36 ohm (poly 0.83, contacts 0.16, Metal1 2.38) and G2 2.57
       ohm. The Metal1 bars are in the extracted netlist; the poly part is not.
     - ``test_gate_resistance_against_a_hand_calculation`` (a transistor contacted at both ends and
       at one, which differ by more than 2.5 times) and
       ``test_gate_resistance_of_the_stack_against_a_hand_calculation``, both within 1 %. The
       contact counts are held against the drawn cells at seven points. The driver's
       gate-resistance study that adds the poly part to the extracted netlist is not built yet
       (``beamlay:block:driver_layout``).
   * - DR20
     - serious
     - The sign-off transients on the extracted stack of 2 um fingers did not fit the CI budget (185
       s a held drive at 5 ps).
     - Fewer, wider fingers, transients at most 10 ps a step, and the kick at 0 and 1 nH only.
     - The sizing script takes the widest finger whose gate corner 1/(2 pi Rg Cgg) stays 20 times
       over 2.5 GHz, with Rg from ``cascode.gate_resistance()``. In the sizing run of
       ``blocks/driver/sizing.py`` that wrote the committed ``blocks/driver/sizing.json`` that is Wf
       6 um (Nf 45, n 2, 540 um); 8 um was refused because 25 mA overloads its Metal2 drain strip.
       At 872ea51 ``benches/stack_timing.py`` timed one held drive (40 ns, reltol 1e-4) and one kick
       run (45.2 ns, reltol 3e-5) at slow_hot with this stack extracted with ``parasitics = "rc"``
       (180 finger devices, 1,404 resistors) in place of M1 and M2: 64.4 s and 80.9 s, against 1.6 s
       and 2.7 s on the schematic, with the KLU solver. That is over the plan's 40 s a held drive.
       The extracted stack also cost 2.1 dB of gain at that drive. DR8 gives the benches' time on
       the whole extracted driver.
   * - DR21
     - serious
     - The sizing ignored ROUT and the choke's loss resistance, which sit across OUT, so a drain
       sized for 36 ohm saw about 31 ohm.
     - Ropt is the whole drain load, and the network presents R_net with R_net, ROUT and the choke's
       loss in parallel equal to Ropt.
     - ``sizing.load_line()`` (step 3). ``test_load_line_matches_the_hand_calculation`` holds Ropt,
       R_net, the fundamental and the peak current against a hand calculation written out in the
       test, within 0.1 %, and another test holds that the network alone sees the load line of the
       port's power. In the sizing run of ``blocks/driver/sizing.py`` that wrote the committed
       ``blocks/driver/sizing.json``: Ropt 54.6 ohm, R_net 83.3 ohm, ROUT 277 ohm at wcs and a choke
       loss of 371 ohm.
   * - DR22
     - serious
     - The bias poles are coupled (CGR on the replica's 1/gm, through RB to the M1 gate), and the
       slowest was over 5 ns though each RC product alone was under 4.1 ns.
     - Step 7 takes the slowest pole of the whole bias network at slow_hot with rppd and cap_cmim at
       wcs.
     - ``sizing.step_pole()`` fits the decay of the M1 gate after a 10 uA step, and the script
       lowers RB until that pole is under 4 ns, a fifth under the limit for the extraction's wiring.
       ``test_bias_pole_from_the_step_agrees_with_pole_zero`` holds it within 5 % of ngspice's .pz
       on the committed sizes. In the sizing run of ``blocks/driver/sizing.py`` that wrote the
       committed ``blocks/driver/sizing.json``: 3.81 ns with RB 1060 ohm. The kick bench holds its
       drive for five times this pole before its period check. At 872ea51 the worst decay ratio was 0.0075 on the schematic, at slow_hot,
       and 0.0100 on the extracted driver in the clean clone's ``.ci/run``, at fast_cold.
   * - DR23
     - serious
     - A few femtofarads from OUT to the M1 gate break k: 1 fF took k at fast_cold from 1.18 to
       1.11. The stack had 1.37 fF from D to G1 before the repair, and a G1 bar strapped at the
       drain end, under straps widened for 25 mA, would have added more.
     - G1 is reached from the source side only (its pads below the row and its strap on the left)
       and G2 from the drain side, and no G1 metal runs under or beside drain metal. The G1 pads
       hang off a Metal1 bar 1 um below them, and the drain strips are contacted only from 2 um (at
       most half of ``wf``) above the G1 side of the row, because what lies beside the G1 contacts
       couples into the input. The drain's diffusion carries its lower half's current up to the
       contacts. For the stack at 25 mA we estimate that this adds about 0.06 ohm in series with the
       drain if the salicided diffusion is near the 7 ohm per square of salicided poly, and 0.6 ohm
       at the 67 ohm per square of unsalicided nSD-Activ (SG13G2 Process Specification, section
       2.13), because the specification gives no figure for salicided diffusion. Neither was
       simulated.
     - ``test_drain_to_input_gate_wiring_of_the_stack_stays_under_a_femtofarad`` extracts the stack
       at 25 mA with ``parasitics = "rc"`` and requires D to G1 under 1 fF; it is 0.98 fF at
       d97161b. The same stack in 2 um fingers (wf 2, nf 32, n 6) has 1.68 fF, which the plan's
       choice of 4 um fingers avoids. The k row is judged on the extracted driver. On the sized
       schematic at 46ce99d, ``signoff sim signoff/driver.toml sp --schematic --at
       coupling_ff=0,1,2`` took k on the cell plane from 1.44 to 1.40 (1 fF) and 1.36 (2 fF) at
       fast_cold, and from 1.24 to 1.20 and 1.17 at slow_hot, the lowest corner.
       The drawn driver at 0217b0f has 1.33 fF from OUT to g1 in its extraction, of which the stack
       cell alone gives 1.23 fF, and ``tests/test_driver_layout.py`` holds every g1 metal 1 um or more
       from OUT metal with none crossing it. k on the extracted driver is 1.31 at fast_cold and 1.15
       at slow_hot, and at e86ac48 ``signoff sim signoff/driver.toml sp --at coupling_ff=0,1,2``
       took it, at 0 nH, from 1.320 to 1.312 and 1.305 at fast_cold and from 1.154 to 1.144 and
       1.134 at slow_hot, so 2 fF more than the layout draws leaves k over 1.1. In exploratory
       extractions, not kept in the project, a G1 bar widened to 1 um cut its Metal1 from 2.38 to
       0.62 ohm but raised D to G1 to 1.07 fF, and one doubled on Metal2 raised it to 1.6 fF, so the
       bar stays narrow. A row whose drains were contacted over their top 0.8 um only, with its G1
       bar 1 um further out, still kept 0.23 fF a row, which lies along the fingers themselves, each
       G1 gate two diffusions from a drain.
   * - DR24
     - serious
     - Inner nets are probed, and a planted fault reaches only nets labelled in the top cell.
     - Text labels on ``mid``, the M1 gate, the cascode gate and the replica gate of the top cell.
     - ``blocks/driver/layout.py`` labels ``mid``, ``g1``, ``g2``, ``gr`` and ``midr`` in the top
       cell on a copy of the port shape each names, and ``tests/test_driver_layout.py`` checks the
       names and layers. The compression and kick benches probe them on the extracted driver.
   * - DR25
     - minor
     - The guard ring took any clearance to what it encloses, and 0.0, 0.1 and 0.2 um built
       without complaint and failed Act.b, Cnt.b, M1.b or pSD.b.
     - Built in ``beamlay/guard.py``. ``min_clearance()`` takes the largest space that the kit's
       rules ask between the ring and an enclosed cell (pSD.b, pSD.d and pSD.j with the ring's
       pSD overhang, Act.b, M1.b, M1.e, NW.f, Gat.d and Cnt.e), 0.34 um with pSD.b binding.
       ``around()`` draws a ring a given clearance from a box and raises ``ValueError`` naming
       ``clearance`` under that minimum, before anything is drawn.
     - DRC and LVS of the cases ``guarded_nmos_wf1_nf2_n1_l0p13`` and
       ``guarded_pmos_wf1_nf2_n1_l0p13`` at exactly 0.34 um. Unit tests of 0.0, 0.1, 0.2 um and
       of 5 nm under the minimum, which raise, and of a case file with a ring at 0.2 um.
   * - DR26
     - minor
     - The replica and the mirror units have only row-end fingers, while the fingers of the wide
       stack they copy all have neighbours.
     - Built in ``beamlay/mos.py``. ``mos(..., dummies=True)`` adds one gate at each end of every
       row, with its outer diffusion, its gate and its inner diffusion on S. The gate is tied
       through a poly jog below the active area to a contacted pad beside the row, whose Metal1
       runs into the end strip. Both ends of a row must be sources, so the option needs an even
       ``nf`` and folds in pairs of fingers, and rows that share a gate bar are ordered to be of
       equal length, because a dummy under the bar of a longer neighbour would short G to S. LVS
       drops the shorted dummies, and ``spice()`` states the device alone.
     - DRC and LVS of five cases with dummies: nmos wf 4 nf 2 n 1, nmos wf 0.3 nf 2 n 3, nmos
       wf 2 nf 62 n 2 l 0.5, pmos wf 2 nf 2 n 1 with one gate end and pmos wf 1 nf 4 n 3 l 0.25.
       ``test_dummies_extract_with_every_terminal_on_the_source`` runs the kit's LVS extraction on
       two of them and finds every dummy on S, S, S and B. The mirror (``beamlay/mirror.py``) ends
       its row in the same dummies, and its seven cases pass DRC and LVS. The cascode takes the same
       option (``cascode(..., dummies=True)``), and the driver's replica uses it. DRC and LVS of the
       replica as drawn (cascode nmos wf 6 nf 2 n 1 with dummies) and of cascode nmos wf 2 nf 16 n 2
       with dummies pass.
   * - DR27
     - minor
     - RG CG is tight against 5 ns: 680 ohm and 6 pF give 4.1 ns, about 4.9 ns at wcs.
     - The sizing script checks every bias pole at the wcs values.
     - The pole of step 7 is taken on the whole cell at slow_hot with rppd and cap_cmim at wcs, so
       RG CG is in it. Covered by the same test as DR22.
   * - DR28
     - serious
     - The mirror drew its units in one row with taps at the ends, so a PMOS row had to keep its
       diffusion within LU.a (20 um) of a tap. At the bias mirror's unit (wf 4, nf 2, l 1) neither
       the plan's 3:10 nor the 3:20 of the double_mirror_ratio fault could be drawn, and 41 of 60
       random mirror points were refused.
     - Built in ``beamlay/mirror.py``. ``arrange()`` puts the m + k units in the fewest rows that
       keep every diffusion within reach, each row ending in a dummy on each side. The rows are
       stacked the same way up at one pitch and centred on each other, and rows at equal distance
       from the middle hold the same units, each in a symmetric order, so IN and OUT share a
       centroid in x and y. The smaller count is spread evenly over the rows. 3:10 at the bias unit
       is drawn as rows of 1:4, 1:2 and 1:4, 3:20 as 1:6, 1:8 and 1:6. A ratio whose counts are
       both odd raises ``ValueError`` naming ``m`` and ``k``, and a unit too wide for a row of its
       own raises naming ``l`` and ``nf``. A ratio that fits one row keeps the single row of
       before. The 57 earlier case cells and ``bias_mirror`` drew the same polygons on every
       layer before and after this change.
     - DRC, LVS and extraction of four cases in rows: PMOS wf 4 nf 2 l 1 at 3:10, 3:20 and 8:24
       (three rows each) and NMOS wf 4 nf 4 l 0.5 at 4:12 (two rows). ``tests/test_mirror.py``
       checks the centroids at 3:10, 3:20, 10:3, 20:3, 8:24, 4:12 and 1:62 from the arrangement,
       and at 3:10, 3:20, 10:3 and 4:12 from the drawn drain columns, that 3:20 and 20:3 swap IN
       and OUT, and that every drawn row lies within the reach of its taps. The bias mirror's
       bench at the block's 2:7 and at 2:14 is in the datasheet of the block, and the fault is
       drawn with the driver (DR9).
   * - DR29
     - serious
     - An RC network with a capacitor left the 5 nm grid where ``w`` is an odd multiple of 5 nm,
       because A's pad was centred on the middle of the head, half a grid step off. Its via
       stacks, the plate, MIM and Vmim followed it, and 12 of 20 random networks failed the
       off-grid check on eleven layers.
     - Built in ``beamlay/rcnet.py``. The pad's offset from the head is snapped to the grid, never
       the head's middle, and the resistor's head pads are placed the same way. ``route.pin()``
       puts a label on the grid point next to the middle of its pin for the same reason.
     - DRC and LVS of three cases that failed before: w 1.185, l 20.365 with a 24.96 by 9.125 um
       plate, w 2.775, l 11.22 with 31.7 by 58.88 um, and w 6.215, l 17.48 with 44.375 by
       33.49 um. ``test_every_shape_is_on_the_grid`` draws networks at ``w`` of 1.005, 1.01, 1.015
       and 2.775 um and requires every polygon point and label on the grid.
   * - DR30
     - serious
     - One MIM array could exceed MIM.gR, the 174,800 um2 of MIM that the kit's deck recommends
       for a whole chip, and the sign-off checks every cell of the configuration as one layout.
       A 6 by 6 array of 72.9 um units (191,000 um2) was drawn without complaint.
     - Built in ``beamlay/decap.py`` and ``beamlay/rcnet.py``. ``tech.deck_rule()`` reads MIM.gR
       from the kit's DRC deck, and a cell whose MIM would exceed it raises ``ValueError`` naming
       its parameters before anything is drawn. One RC network's plate is already held under
       Mim.g (5,625 um2), so its check cannot fire on its own.
     - ``tests/test_decap.py``: 6 by 6 of 72.9 um raises, 4 by 8 (32 units) draws and 3 by 11
       (33 units) raises. ``test_the_cases_and_the_driver_decoupling_stay_under_the_chip_budget``
       measures the MIM of every case (77,970 um2) and adds 8,700 um2 for the driver's own
       decoupling, which is not drawn yet.
   * - DR31
     - minor
     - The latch-up reach took the left tap's offset (2.06 um) on both sides of a row, where the
       right tap lies 1.56 um away, so rows 35.88 to 36.38 um wide were refused though every
       diffusion lay within 20 um of a tap. The refusal named neither ``l`` nor ``dummies``.
     - Built in ``beamlay/mos.py``. ``tap_offsets()`` gives each side's offset, ``draw_frame()``
       places the taps from it, and ``farthest()`` measures every point of a row from the nearer
       tap. A row whose shortest form is out of reach raises naming ``l``, ``nf`` and
       ``dummies``. No earlier case folds differently.
     - DRC and LVS of NMOS and PMOS wf 2, nf 2, n 1, l 8.56 with dummies (36.14 um rows), refused
       before. ``tests/test_mos.py`` draws rows at exactly 20 um of reach (l 8.62) and raises at
       l 8.625 (20.01 um), with the longer offset on the left as drawn and on the right with the
       strap widths swapped, and checks ``farthest()`` with unequal offsets in both orders.
   * - DR32
     - serious
     - At ngspice's default tolerance a held drive's output moved by 0.2 dB with the time step, and
       a P1dB read there came out 0.27 to 0.33 dB high.
     - The benches set their own tolerance: reltol 1e-4 for the stepped sweep and the held drives,
       3e-5 for the kick runs (see DR16), at most 10 ps a step, with the KLU solver.
     - ``signoff sim signoff/driver.toml compression --schematic --corner slow_hot --at
       refine=1,2``, which halves the step and reltol: P1dB of 7.537 and 7.524 dBm at 872ea51, 0.013
       dB apart (6.521 and 6.505 dBm at 1ca5447 on the earlier sizing). Scratch runs before the
       solver and the drives' placement were settled, not kept, gave 6.508 dBm at 2 ps with reltol
       1e-6 and 6.547 dBm at 10 ps with reltol 1e-5 on that sizing.

   * - DR33
     - serious
     - The sizing aimed at 5.5 dBm at slow_hot and chose Ropt 54.6 ohm, so the schematic's held
       P1dB there was 6.52 dBm and the layout had 1 dB left of its 5.5 dBm budget.
     - The sizing trade-off study (``blocks/driver/study.py``, ``doc/driver_sizing.md``) ran the
       sizing script at targets of 5.5 to 7.5 dBm, and the script now aims at 6.5 dBm, the lowest
       target whose held P1dB at slow_hot reached 7.5 dBm with gain, k, Vds and Iq in. Ropt is
       46.5 ohm and the stack Wf 6 um, Nf 45, n 2. The first pass of the script starts near the
       sized values, because a lossless start refused targets over 6 dBm at step 8. ROUT went to
       200 ohm and CSTAB to 1.5 pF with the layout, for k.
     - The study's runs at 0217b0f and c41d043: 7.54 dBm at slow_hot (8.13 typical, 8.18
       fast_cold). The README gives the extracted driver's figures beside the schematic's.
   * - DR35
     - minor
     - Iq spreads more than the 40 fixed samples show, mostly through the replica's two fingers.
     - The study ran the replica at 2, 4 and 8 fingers, each over the sign-off's 40 seeds and 200
       others. Two fingers stay, because their 40 samples all stay under 9.5 mA at the least
       current. Larger replicas narrow the spread less than their area promises, because each
       instance's length offset and the mirror do not shrink with them.
     - The study's runs at 0217b0f and c41d043: sigma 0.308 mA over the 40 and 0.395 mA over the
       200, largest 9.33 and 10.03 mA. The run at c41d043 also drew the 40 at the other corners,
       sigma 0.269 mA at slow_hot and 0.336 mA at fast_cold, largest 9.24 and 9.52 mA.
       ``tests/test_driver_study.py`` holds the 200 samples' sigma within 30 % of a Pelgrom
       estimate (0.375 mA). The README gives the extracted driver's 40 samples.
   * - DR36
     - minor
     - Flatness missed its 0.5 dB stretch row at typical and slow_hot.
     - The input network, not the cell or the output network, sets the slope (the gain from IN to
       the output port varies by 0.04 dB over the band). Step 8 of the sizing script now takes
       the flattest \|S21\| among input networks whose worst S11 at typical stays under -15.1 dB.
     - The sp bench in the study's runs at 0217b0f and c41d043: 0.418, 0.477 and 0.336 dB
       (typical, slow_hot, fast_cold), against 0.486, 0.525 and 0.434 dB with the lowest-S11
       network, and S11 at fast_cold -12.8 dB against -16.8 dB. ``tests/test_driver_sizing.py``
       holds the design's flatness within 0.01 dB of the sp bench. On the extracted driver it is
       0.53 to 0.70 dB, over the stretch row.
   * - DR37
     - serious
     - The driver's layout held at one sizing only. Of eight random sizings drawn by a review, four
       shorted OUT to VDD in DRC and LVS, because ROUT and RG sat at heights fixed over the drain
       strap while OUT's via stack follows the strap's middle. At Wf 3 the Metal2 block from CG's
       tap stopped 0.09 um short of the cascode gate's upper feed (M2.a), and at Wf 1 the replica's
       source tie found no room for its Via1.
     - ``blocks/driver/layout.py`` places ROUT's OUT end just under the middle of the drain strap
       and RG above it, runs the block from CG's tap at least to the top of the upper gate feed, and
       trims the ends of a source's tie only where the strap leaves room for its vias. ``driver()``
       is the placement and the routing of each net, one function each, as the README's table of
       nets reads. ``blocks/driver/variants.py`` writes nine variants of the driver (every finger
       width the script allows at the committed target, replicas of 4 and 8 fingers, targets of 5.5
       and 7.5 dBm and a stack of three cells), each drawn and netlisted under a cell name of its
       own.
     - The nine variants are cells of ``signoff/driver.toml`` (drc, lvs and pex) and of ``make
       rings``. ``tests/test_driver_layout.py`` holds OUT at each metal's spacing rule from VDD in
       the driver and in the tallest variant, and draws every variant, among them every finger
       width that the study lists as allowed. At 68d2cdf the driver and its nine variants passed
       DRC, LVS and extraction in ``signoff run --only drc,lvs,pex`` on a copy of the configuration
       that lists them alone, and ``make rings``. The clean clone's ``.ci/run`` at 9a5f672 passed
       all 80 cells in drc, lvs and pex, the ring check and the specification (SIGNOFF PASS).
   * - DR38
     - serious
     - The sizing script refused for the wrong reason and accepted what the layout cannot draw. The
       loop that lowers RB for the bias pole had no floor and never checked that the pole followed
       (a pole of 7.72 ns, and "l = 0.35 um is outside its range", at 6.84 dBm, Wf 4 and a replica of
       8). Step 6 and the study checked the replica without the dummy gates that the layout draws,
       so they accepted an odd replica.
     - RB falls with the pole down to the shortest rppd, goes back where the pole did not follow,
       and a pole over the 4 ns aim is kept under the 5 ns limit or refused naming the pole and RB.
       Step 6 checks the replica with ``cascode.check(..., dummies=True)``, and the script draws
       the final sizes with the layout's own ``driver()`` in memory, refusing with its message. The
       study's replica for each finger width is an even count.
     - ``tests/test_driver_sizing.py``: the RB loop with a pole that falls and one that rises, a
       pole of 4.99 ns kept and 5.0 ns refused, the rppd floor, an odd replica refused with the
       primitive's reason, options out of range refused before any run. In runs of ``sizing.py``
       at 8ee0b40 the two sizings that had failed settled, 6.84 dBm, Wf 4 and replica 8 at RB
       1500 ohm and 4.22 ns, and 5.65 dBm, Wf 6 and replica 4 at 1340 ohm and 4.07 ns.
   * - DR42
     - serious
     - In ``benches/held.spice``, ``let out = v(rfout)`` made a vector named ``out``, and
       ``v(out)`` in M2's Vds then read that vector, the port side of the blocking capacitor,
       instead of the node OUT. The vds_p1db row and the sizing study's Vds column read 0.04 to
       0.1 V low.
     - No vector of a bench takes a node's name. The port's waveform is ``port_v``, the sweep's
       drive ``drive_v``, and the kick's three nodes ``gate_v``, ``mid_v`` and ``out_v``. Every
       ``vds_`` figure reads its device's drain and source nodes.
     - ``tests/test_compression.py`` holds each device's peak Vds at one held drive (-3.4 dBm at
       typical) within 5 mV of a second simulation with its own .meas of each drain and source
       (``tests/cases/compression/held_vds.spice``), with the nodes read from the netlist. At
       48d90f6 they agree to 5 uV, and the same drive through a copy of the held deck patched to
       read the port again (``port_for_drain.patch``) misses M2 by 72 mV. ``tests/test_decks.py``
       holds every deck of ``benches/`` to name no vector after a node. ``signoff sim
       signoff/driver.toml compression`` at 48d90f6 gave M2 1.279, 1.217 and 1.269 V on the
       schematic (typical, slow_hot, fast_cold) and 1.159, 1.111 and 1.146 V extracted, against
       1.207, 1.147 and 1.231 V and 1.091, 1.039 and 1.108 V before, all under the 1.56 V row.

Second reading of the plan
--------------------------

Four cases came from reading the plan and the specification, without a simulation. Each concerns
the testbench fixture or the driver, neither of which is built yet, so none could be simulated.
The numbers below were recomputed from each case's own values with a few lines of arithmetic, not
with a circuit simulation. Each rule is written into the reason of the pending row of the part that
must carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What can go wrong
     - Rule for the part
     - Pending row
   * - 1
     - k and \|delta\| are taken at the 50 ohm ports, outside the lossy Q = 5 choke and matching,
       so their loss raises k. A 5 nH choke at Q = 5 puts 393 ohm (2.55 mS) across OUT, which
       lifts a cell of k = 0.4 and g22 = 0.5 mS to a reported k of 2.44. A Q = 20 choke adds
       only 0.64 mS, where k is 0.91 and the cell can oscillate.
     - The sp bench also computes k and \|delta\| at the cell's own IN and OUT pins, with bias fed
       through ideal lossless elements, and reports the worse of the two planes.
     - Built in ``benches/sp.spice`` and ``beamlay/rf.py`` (DR13).
   * - 2
     - A driver that divides by two at the P1dB drive runs the same locked oscillation in the
       undisturbed and the disturbed run, so the difference decays and the kick figure passes.
       The compression bench averages over two 2.5 GHz periods, exactly one period at 1.25 GHz,
       and does not see it either.
     - Before the pulse, the settled undisturbed run must repeat every 2.5 GHz period at all
       three injection nodes within a stated tolerance, or the kick figure fails.
     - Built in ``beamlay/kick.py`` (DR16).
   * - 3
     - Every bench holds VDD with an ideal source, which shorts CVDD, so its value and damping
       are never tested. 10 pF resonates with 0.4 nH at 2.52 GHz and with 1 nH at 1.59 GHz, and
       at Q = 10 the cascode gate sees about 63 ohm at 2.5 GHz instead of a short.
     - A supply inductance range is stated for the VDD pin. Gain, k, delta and kick run across it
       as well as with the ideal source, and CVDD is damped with a series rppd where needed.
     - Gain, k and delta built in ``benches/sp.spice``, which needed no damping (DR14), and the kick
       in ``beamlay/kick.py``, at 0 and 1 nH.
   * - 4
     - The sweep raises the drive every 3 ns, but a 5 ns bias pole covers only 45 % of a step in
       that time. On 0.5 dB steps the bias lags by one time constant, about 0.8 dB of drive, so
       P1dB reads high when rectification lowers the bias.
     - The fast sweep only locates compression. P1dB and the Vds figures are then taken at held
       drives around the 1 dB point after at least five bias time constants.
     - Built in ``beamlay/compression.py`` (DR15).
