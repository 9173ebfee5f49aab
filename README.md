# beamlay

beamlay is a Python library of layout primitives for the 1.2 V devices of IHP SG13G2 (sg13_lv_nmos,
sg13_lv_pmos, rppd and cap_cmim), drawn with klayout.db, and the blocks we build from them. Each
primitive is one function in a file named after it. It draws its own device view, labels a pin for
every port, and has a `spice()` function that writes the matching subcircuit from the same
parameters. The first block is a class-AB cascode driver for LTE band 7 at 2.5 GHz.

## Set-up and tests

On a machine with the tools below, two commands do everything:

```sh
make        # draws every layout into build/gds, every netlist into build/netlists, and the Touchstone files
make test   # unit tests, the ring check, then signoff run signoff/driver.toml
```

`make test` fails when the unit tests, the ring check or the sign-off run fails. `.ci/run` installs
the Python packages of `pyproject.toml`, runs `make test` with an empty HOME and prints
`signoff/pending`, the list of what is not met yet.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with klayout and pytest | drawing, the ring check, unit tests |
| scikit-rf | the driver's Touchstone files, and the tests of k and \|delta\| |
| the ihp-sg13g2 kit under `$PDK_ROOT` | layers, rule values and device limits, read at run time |
| KLayout, Magic, Netgen and ngspice | called by the kit's decks and by `signoff` |
| xschem, with the kit's xschemrc | netlists of the block schematics |
| ngspice with the kit's models | block testbenches |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on `signoff/pending`, which is not a sign-off.

## Primitives

| primitive | module | parameters | ports |
|---|---|---|---|
| multi-finger transistor | `beamlay/mos.py` | kind (nmos, pmos), finger width `wf`, fingers `nf` (1 to 64), parallel cells `n`, length `l`, gate contacts at one or both `ends`, `dummies` at the row ends, design `current` of drain and source in mA (0.3 by default) | D G S B |
| stacked cascode | `beamlay/cascode.py` | kind, `wf`, `nf`, `n`, `l1`, `l2`, `current` as for the transistor | D G1 G2 MID S B |
| p+ guard ring | `beamlay/guard.py` | inner box, ring width, contact pitch; `around()` takes the box it encloses and a `clearance` | B |
| common-centroid mirror | `beamlay/mirror.py` | kind, unit `wf`, `nf` (even) and `l`, `m` units on IN and `k` units on OUT, in as many rows as the latch-up reach needs | IN OUT S B |
| RC gate network | `beamlay/rcnet.py` | rppd `w` and `l`; a cap_cmim of `cap_w` by `cap_l` across it, or none for a plain resistor | A Z |
| MIM decoupling array | `beamlay/decap.py` | unit `w` and `l`, `rows`, `columns` | PLUS MINUS |

Lengths are in um on the 5 nm grid. A parameter out of range raises `ValueError` naming it, before
anything is drawn. The transistor is drawn as rows of fingers with its gates on Metal1 bars, its
drains gathered on Metal2 and Metal3 buses, its sources on a Metal4 plate, and p+ (NMOS) or n+
(PMOS) taps on both sides. A row that would put diffusion further from a tap than the latch-up rule
allows (LU.b, or LU.a in an NWell, both 20 um) is folded into more rows. Each point of diffusion is
measured from the nearer tap, and each tap from its own side: the left tap lies 2.06 um from the
row, beyond the source strap, and the right one 1.56 um, so a row may be 36.38 um wide. Where even
the shortest row is too wide (two fingers and their dummies at a long `l`), `ValueError` names `l`,
`nf` and `dummies`. Mirrored rows share a gate bar, which carries one contact array whatever the
lengths of the two rows. `spice()` states the device as `w = wf*nf`, `ng = nf`, `m = n`.

Every strap, bus and via array on the drain and source paths is sized for `current`, the average
current of the device, against the limits of the kit's process specification for 11 years at 105 C
(SG13G2 Process Specification, section 2.15), which `beamlay/tech.py` keeps in one table. A
diffusion strip carries the current of the two fingers beside it, a source plate that of its row,
a drain bus that of the two rows it joins, and each strap the whole current. A strap or bus widens
from its default width (0.8 um) as the current needs, and where it would pass 2 um it climbs one
more metal instead: the drain strap from Metal3 up to TopMetal1, the source strap from Metal4, the
bus from Metal2 and Metal3 up to Metal5, and the source plate from Metal4 to Metal5. The straps
widen outwards over the body taps, which keep their place. D and S are pinned on the top metal of
their straps. What the finger pitch and `wf` fix (the contacts and vias of a strip, the 0.3 um
Metal2 drain strip and the height of the plate) cannot grow, so a current past them raises
`ValueError` naming `current` before anything is drawn. The default of 0.3 mA is one contact's worth,
which every legal point carries, and draws the wiring that the cells had before. For the driver's
stack (cascode wf 4, nf 32, n 3 at 25 mA) the buses are 2.085 um of Metal2 to Metal5, both straps
1.64 um wide up to TopMetal1, the plates Metal4 and Metal5, and the tightest level is the Metal2
drain strip (0.6 mA against 0.52 mA), as drawn at d97161b and measured with the level measurement of
`tests/test_current.py`. Cell names carry `_i25` and the like where the current differs
from the default.

The cascode contacts every gate on a poly pad of its own, G1 below the row, on the side away from
the drain bus, and G2 above it, each Cnt.e (0.14 um) from the active area where `wf` leaves the
strips room. A bar shared by two gate nets would have to clear the other gate's end caps, at least
0.43 um out (Gat.c, Gat.b and Cnt.d). The G1 pads hang off a Metal1 bar 1 um further
out, fed from the left strap only, and the drain strips are contacted only from 2 um (at most half
of `wf`) above the G1 side of the row. Both keep drain metal and diffusion away from G1, because
coupling from D to G1 spends the driver's stability margin. The middle strips rise on Metal2 to a
Metal3 band between the G2 pads and the drain bus, and the bands join on a Metal3 link on the left,
where MID is pinned, so nothing of MID lies on the path of either gate. `cascode.gate_resistance()`
and `mos.gate_resistance()` give the effective gate resistance of each gate net from the geometry
the cell draws: the poly sheet (7 ohm per square) over each finger, a third of it for a finger
contacted at one end and a twelfth at both, the poly beyond the active area, the contacts (15 ohm
each) and the Metal1 bars, each a line fed from one or both ends. The extraction gives the poly no
resistance and the kit's model adds none outside its RF mode, and the driver's benches add none, so
every extracted figure here is without it.

With `dummies=True` every row carries one more gate at each end, with its gate and both its
diffusions on S, so that a small device (a replica or a mirror unit) sees the row ends of the wide
one it copies. The dummy gate is tied through a contacted poly pad beside the row. Both ends of a
row must then be sources, so `nf` must be even. LVS drops the shorted dummies and `spice()` leaves
them out. Cell names carry `_ends1` and `_dummies` where those options differ from the default.

The mirror places its m + k units in one row where the latch-up reach allows, in an order that is
symmetric about the row's centre, so IN and OUT share a centroid. For 2:5 the row reads
B A B B B A B, with A on IN. The units abut at their sources, which needs an even `nf`, every row
ends in one dummy gate on each side, and IN is diode connected inside the cell.

A ratio too wide for one row goes into the fewest rows that fit. The rows are stacked the same way
up at one pitch, each centred on the widest, and the i-th row from the bottom holds the same units
as the i-th from the top, so the centroids coincide in y as well as in x. The smaller count is
spread over the rows as evenly as it can be, and the larger one fills them. At the bias mirror's
unit (PMOS, wf 4, nf 2, l 1, at most 12 units a row) 3:10 is drawn as rows of 1:4, 1:2 and 1:4 and
3:20 as 1:6, 1:8 and 1:6, each row with its IN unit at the centre, and 20:3 is the same with IN and
OUT swapped. The block's own 2:7 fits one row, and its doubled 2:14 is drawn as rows of 1:4, 0:6 and
1:4. Every row's IN bus joins the gate strap, and the OUT buses meet on one Metal3 strap. A
count that is odd needs the centre unit of the middle row, so a ratio whose two counts are both odd
(1:5, say) has no common-centroid arrangement and raises `ValueError` naming `m` and `k`. So does a
unit too wide for a row of its own between two dummies, naming `l` and `nf`.

A guard ring must keep `guard.min_clearance()` (0.34 um, set by pSD.b) from what it encloses.
`guard.around(layout, box, clearance)` draws the ring that far from a box and raises `ValueError`
naming `clearance` below the minimum. `guard.MAX_SIDE` (1000 um) is our own bound, not a kit rule.
It caps the side of the box a ring accepts, and its clearance and contact pitch, so that a box far
larger than any block (one typed in nm rather than um, say) raises `ValueError` instead of drawing
a ring millimetres across.
The narrowest finger is 0.30 um (Cnt.a + 2 Cnt.c), wider than the kit's 0.15 um, because we draw
no dog-bone diffusion under the contacts.

The RC network's resistor is a straight rppd with no bends (`b = 0`). Its body is the length `l`
under SalBlock, and each head carries one column of single contacts, never a contact bar, under
Metal1 and Metal2, where A and Z are pinned. We draw PolyRes, SalBlock, pSD and EXTBlock ourselves,
so the resistor is recognised in the GDS that klayout.db writes. With a capacitor, its top plate
(TopMetal1) is on A and its bottom plate (Metal5) on Z, and the plate lies beside the resistor.
`rcnet.resistance()` and `decap.capacitance()` give the kit model's typical values (260 ohm per
square with 35 ohm um at each head, and 1.5 fF/um2 with 0.04 fF/um of edge). A 1 kohm, 1 pF network
(w 1, l 3.55, a 25.8 um square plate) simulates at 980 ohm and 1.003 pF at the typical corner
(`tests/test_rcnet.py`). Its plate is held to the chip's MIM budget in the same way as the
decoupling array (below), although rule Mim.g already keeps one plate far under it.

The decoupling array places its units in rows and columns, 0.6 um apart (Mim.b), under one
TopMetal1 sheet (PLUS) and over one Metal5 sheet, which ends in a 2 um Metal5 band below the array
(MINUS). A unit must be at least 1.64 um on a side, the width of TopMetal1, and keep under the
5,625 um2 plate of rule Mim.g and the kit's 8 pF for one cap_cmim, so the largest square unit is
72.9 um. The kit's DRC deck recommends at most 174,800 um2 of MIM on a chip (rule MIM.gR), and
`beamlay/tech.py` reads that value from the deck. A cell whose MIM would pass it raises
`ValueError` naming `rows`, `columns`, `w` and `l` (or `cap_w` and `cap_l`), so one array holds at
most 32 units of 72.9 um (4 by 8, for example). The sign-off checks every cell of
`signoff/driver.toml` as one layout, so the cases and the driver's own decoupling must stay under
the rule together (finding DR30), with the driver's variants. At 68d2cdf,
`test_the_cases_and_the_driver_stay_under_the_chip_budget` in `tests/test_cases.py` measured
77,970 um2 of MIM in the cases, 8,312 um2 in the drawn driver and 74,809 um2 in its nine variants,
161,091 um2 in all, 13,700 um2 under the rule.

`beamlay/tech.py` reads the kit's technology parameters and layer map, and `beamlay/route.py` holds
the via arrays, via stacks, straps and pins that blocks are wired with. `beamlay/ngspice.py` runs one
deck on one thread in a folder of its own with the kit's `.spiceinit` beside it, for the sizing
script, the bias mirror's bench and the compression and kick benches.

## Blocks

| block | folder | what it is | ports |
|---|---|---|---|
| bias mirror | `blocks/bias_mirror/` | PMOS mirror of 2:7 units in a p+ guard ring, turning 50 uA drawn out of IN into 175 uA out of OUT | VDD IN OUT VSS |
| driver | `blocks/driver/` | class-AB cascode driver for LTE band 7 at 2.5 GHz, laid out whole from library calls | IN OUT VDD IREF VSS |

A block draws its layout in `layout.py` from library calls only, and has an xschem schematic whose
netlist, written in batch mode, is the reference for LVS. `make` builds both into `build/`.

Both blocks take their sizes from `blocks/driver/sizing.json`, which `blocks/driver/sizing.py`
writes from the driver's targets (`make sizing`, about 30 s). The schematics hold no sizes of their
own. Each device reads them at netlist time through `tcleval()` from a Tcl array (`sizing(stack.wf)`
and the like), so one run of the sizing script moves every view. `blocks/driver/netlist.py` checks
the file against the kit's device ranges and the primitives' limits, runs xschem, and checks that
every size in the netlist equals the file before it writes `build/netlists/driver.spice`, which also
carries `.subckt bias_mirror`. It also writes the fixture's values as `.param` lines into
`build/netlists/driver_fixture.spice`. To open a schematic in xschem with the sizes loaded, run
`PYTHONPATH=. python3 blocks/driver/netlist.py --gui` from the top of the repository (add
`blocks/bias_mirror/bias_mirror.sch` for the mirror).

### Sizing of the driver

The script follows the eight steps of the plan and prints the numbers of each. It runs ngspice on
one thread a run, two runs at a time, in `build/sizing/`, and repeats the steps until the sizes
settle (four passes today). The targets are P1dB of 6.5 dBm at slow_hot (the row's 4 dBm and 2.5 dB),
a peak Vds 0.1 V under the row, about 8 mA in the stack, 50 uA of reference and Q = 5 matching. The
first pass starts from 500 um, a 5 nH choke and 0.6 dB of output loss, near the sized values, because
a narrow, lossless start biases the stack high and puts R_net under the port at targets over 6 dBm.

1. The power at the port, the output network's loss at Q = 5, and ROUT at each corner's rppd.
2. The swing: the smaller of VDD less the knee of the stack at full drive (80 % of its current at
   VDD) and what the Vds budget leaves over the middle node with the gate at its trough.
3. Ropt as the whole drain load, with ROUT and the choke's loss across it, R_net for the network,
   the fundamental current and a peak of twice it.
4. The narrowest width whose stack carries that peak with its drain at the trough and its gate at
   the bias plus the swing that gives the fundamental at the quiescent gm, from DC sweeps at
   slow_hot.
5. Cgg, Cgd, gm and gds per um from .ac runs, never from the operating-point printout, and the
   widest finger whose gate corner 1 / (2 pi Rg Cgg) stays 20 times over 2.5 GHz, with Rg from
   `cascode.gate_resistance()`. Nf is at most 64 and n = ceil(W / (Wf Nf)).
6. The replica (two fingers of Wf, an even count because the layout draws it with dummy gates) and
   the mirror ratio for 8 mA, and the rppd and cap_cmim sizes of every resistor and capacitor, with
   the rppd lengths fitted by ngspice.
7. Operating points at every corner (M1 and M1R at least 0.1 V over saturation), and the slowest
   bias pole at slow_hot with rppd and cap_cmim at wcs, from the decay of a small current step into
   the M1 gate. RB is lowered until that pole is under 4 ns, but never under what the shortest rppd
   draws. Where a lower RB did not make the pole faster, RB goes back to the value before and stays
   there, and the sizing then keeps a pole under the 5 ns limit or refuses it, naming the pole and RB.
8. The fixture's matching at typical: a choke that cancels the cell's output susceptance with a
   series capacitor that presents R_net, and a series inductor and shunt capacitor at IN chosen for
   the flattest |S21| over 2.4 to 2.6 GHz among those whose worst S11 stays 0.1 dB under -15 dB,
   from the impedance of IN and an .ac run of the transfer from IN to the output port, checked
   through the fixture by the sp bench.

The script exits with a message naming the step when a target cannot be met, when an ngspice run
fails or prints no value, when a size falls outside the model's or a primitive's limits, and when
`blocks/driver/layout.py` cannot draw the driver at the final sizes, which it tries in memory. A
target under the P1dB row, an unlisted finger width or fewer than two replica fingers are refused
before any run, naming the option.
`--target`, `--finger-width` and `--replica-fingers` size the driver at another P1dB target, finger
width or replica size, which is how the sizing study runs it. `--match-on NETLIST` keeps the
committed sizes and runs step 8 alone on another netlist of the driver, such as the one that
`signoff extract` writes, and writes the sizing with that match and its figures at typical. A run at 872ea51, which wrote the
committed `sizing.json` again unchanged, gave these sizes against the plan's:

| part | plan | sizing script |
|---|---|---|
| stack | Wf 4 um, Nf 32, n 3 (384 um) | Wf 6 um, Nf 45, n 2 (540 um) |
| replica | two 4 um fingers, 1/48 | two 6 um fingers, 1/45 |
| mirror | 3:10 | 2:7 |
| RB | about 1.5 kohm | 1060 ohm |
| ROUT, RG, RSTAB | 250, 680, 200 ohm | 200, 680, 200 ohm, chosen |
| CIN, CSTAB, CGR, CG, CVDD | 1, 2, 2, 6, 2 pF | 1, 1.5, 2, 6, 2 pF, chosen |
| Ropt | about 36 ohm | 46.5 ohm |
| choke | | 5.23 nH |

### Sizing study

`blocks/driver/study.py` (`make sizing_study`) is the trade-off study behind the target, the
finger width, the replica's size and the input match, and `doc/driver_sizing.md` gives its tables
and reasons. It runs the sizing script at P1dB targets from 5.5 to 7.5 dBm, at every finger width
the script allows at the chosen target, and the chosen sizing with a replica of 2, 4 and 8 fingers.
Each point goes through the project's sp, compression and quiescent benches at the three corners,
run outside the sign-off on its own netlist and fixture, and each replica through 240 mismatch
samples of the quiescent bench at typical (the sign-off's seeds 1 to 40, and 1001 to 1200). The
study writes the generated part of the document, its two SVG figures (matplotlib, `pip install
.[study]`) and `doc/driver_sizing.json`, which holds every figure. It refuses to write them when
the committed `sizing.json` is not the sizing it chose, and `--render` rewrites the document from
the JSON without running. The study refuses a target that is not over the row, a finger width the
script does not list and a replica the cascode or the mirror cannot draw, naming the parameter, and
shows a finger width that a step of the sizing refuses with the step's reason.

`tests/test_driver_study.py` gives each pick (the target, the finger width and the replica) unequal
values in both orders and a case just past each limit, holds the sigma of Iq over the 200 samples to
a Pelgrom estimate from the kit's mismatch parameters and the run's gm/Id, and reruns the benches at
the committed sizes to hold their rows of every table equal to the document.

### Layout of the driver

`blocks/driver/layout.py` (part of `make driver`) draws `build/gds/driver.gds` from library calls and
the helpers of `beamlay/route.py`, with every size read from `sizing.json`. The stack is one cascode
drawn for 25 mA. The replica, a cascode of two fingers of the stack's Wf with a dummy gate at each
row end, stands above the stack's source end with its gates running the same way, inside the same
p+ guard ring. Left of the ring are RSTAB with CSTAB across it (one `rcnet`, turned so that both its
ends face the ring) and CIN, with RB upright between them and the ring. The `bias_mirror` block, CGR
and CVDD sit above the ring, and ROUT, RG and CG to its right. Every MIM array is one unit, under the
plate of rule Mim.g.

| net | how it is drawn |
|---|---|
| IN | TopMetal1 from the left edge to CIN's plate |
| gin | CIN's Metal5 plate to the RC network's TopMetal1 plate, through a landing between them |
| g1 | the RC network's far end on 1.6 um of Metal2 and Metal3 into a Metal2 strap that doubles the stack's gate strap on its source side; RB lands on the same strap |
| OUT | 3 um of TopMetal1 from the drain strap to the right edge; ROUT's end climbs to it |
| g2 | the cascode gate strap, fed at both ends past the drain's via stack from a Metal2 block that CG's plate reaches, with ROUT, RG and the replica's cascode gate on a trunk |
| VSS | 3.6 um of TopMetal1 from the source strap to the bottom edge; the ring, the replica's source, the MIM arrays and the mirror on Metal1 and a Metal5 bus |
| VDD, IREF | the top edge, on CVDD's plate (TopMetal1) and on Metal2 from the end of the mirror's input bus |

`mid`, `g1`, `g2`, `gr` and `midr` carry text labels (no pins) in the top cell, on a copy of the
port shape they name, so the benches can probe them on the extracted netlist and under a fault.
No g1 metal crosses or comes within 1 um of OUT metal, which `tests/test_driver_layout.py` checks
with KLayout's connectivity, and the top cell's own TopMetal1 on OUT and VSS is nowhere narrower than
25 mA needs at 15 mA/um. `make rings` runs the ring check on the driver too.

`driver()` is the placement and the routing of each net in turn, one function each, as the table
reads. Every part is placed from the extents of what is drawn before it, never at a height fixed for
one sizing. ROUT's OUT end sits just under the middle of the drain strap, where OUT leaves it, with
RG above it, and the Metal2 block from CG's tap reaches at least the top of the cascode gate's upper
feed. A source's tie to the ring keeps 0.5 um off each end of the source strap, or less where a
narrow finger's strap leaves too little room for its vias (a 0.94 um strap at Wf 1).

### Variants of the driver

A chip team sizes the driver for its own targets, so the layout must come out clean at every sizing
that the script writes, not only at the committed one. `blocks/driver/variants.py` lists nine
variants, each a sizing file in `blocks/driver/variants/` that `make variants` writes again (about
5 minutes; the files are committed). `make driver` draws and netlists each under its own cell name,
and the variants join the cells of `signoff/driver.toml` for DRC, LVS and extraction and the ring
check of `make rings`. The specification's rows are judged on the committed driver alone. The
finger widths keep about the committed replica's 12 um of width in an even count of fingers, which
the replica's dummy gates need. `driver_n3` is the committed sizing with the stack's `n` raised to 3
by `variants.py`, a stack that no target of the script reaches, and its `generator` field says so.

`signoff run signoff/driver.toml --only drc,lvs,pex` on a copy of the configuration that lists the driver and its
variants alone, at 68d2cdf, passed all ten in DRC, LVS and extraction, and `make rings` passed on them. Their
sizes and the areas it measured:

| cell | sizing | stack Wf / Nf / n | replica | mirror | RB (ohm) | bias pole (ns) | area (um2) |
|---|---|---|---|---|---|---|---|
| driver | committed | 6 / 45 / 2 | 2 | 2:7 | 1060 | 3.81 | 19,575 |
| driver_wf1 | `--finger-width 1 --replica-fingers 12` | 1 / 62 / 10 | 12 | 7:22 | 1110 | 4.58 | 26,363 |
| driver_wf2 | `--finger-width 2 --replica-fingers 6` | 2 / 58 / 5 | 6 | 3:10 | 900 | 3.93 | 20,617 |
| driver_wf3 | `--finger-width 3 --replica-fingers 4` | 3 / 62 / 3 | 4 | 2:7 | 1030 | 3.84 | 18,843 |
| driver_wf4 | `--finger-width 4 --replica-fingers 4` | 4 / 46 / 3 | 4 | 3:14 | 1260 | 3.97 | 19,664 |
| driver_replica4 | `--replica-fingers 4` | 6 / 45 / 2 | 4 | 2:14 | 1330 | 3.77 | 18,756 |
| driver_replica8 | `--replica-fingers 8` | 6 / 45 / 2 | 8 | 1:14 | 1500 | 3.88 | 18,483 |
| driver_target5p5 | `--target 5.5` | 6 / 47 / 2 | 2 | 7:24 | 900 | 3.95 | 20,121 |
| driver_target7p5 | `--target 7.5` | 6 / 44 / 2 | 2 | 5:18 | 1090 | 3.81 | 19,302 |
| driver_n3 | committed, n = 3 | 6 / 45 / 3 | 2 | 2:7 | 1060 | 3.81 | 22,999 |

The first drawn cell had k on the cell plane of 0.52 at slow_hot, far under the schematic's 1.22. In
scratch runs (not kept) on its extracted netlist, shorting the wiring resistors of one net at a time,
those of `g2` alone took k to 1.25 and those of VSS to 1.14, while those of OUT, `mid` and g1 did not
help (g1's lowered it). A resistance between the cascode gate and its decoupling lets the stack
oscillate, so the gate strap is now fed at both ends from a wide block, which took k to 0.87. ROUT
then went from 250 to 200 ohm and CSTAB from 2 to 1.5 pF in the sizing script, which took k to 1.18
at slow_hot and cost the schematic 0.6 dB of gain (the sizing study was run again with them).

The extracted driver's figures are from the clean clone's `.ci/run` at 9a5f672, with every part
placed from what is drawn before it (DR37). The schematic's are from `signoff sim
signoff/driver.toml BENCH --schematic` at 22bdf11, but for the worst Vds, which is from the same
command at 48d90f6, once the held bench read M2's drain at OUT (DR42). Before that the bench had
given 1.207, 1.147 and 1.231 V on the schematic and 1.091, 1.039 and 1.108 V extracted, at the port
side of the blocking capacitor. k is the worse of both planes and every supply inductance, and the
other sp figures are through the fixture at 0 nH. The fixture's match is step 8's, chosen on the
schematic at typical. The rows are held at these three corners only, and the corners do not bound
the conditions between them. At 125 C with typical or fast transistors the gain at 2.5 GHz falls
under the 10 dB row, and at -40 C with slow transistors k on the cell plane falls under 1 as the
benches take it, without the gates' poly resistance.

| row | typical, schematic | typical, extracted | slow_hot, schematic | slow_hot, extracted | fast_cold, schematic | fast_cold, extracted |
|---|---|---|---|---|---|---|
| gain (dB) | 12.84 | 10.76 | 12.65 | 10.32 | 12.60 | 10.79 |
| S11 max (dB) | -15.11 | -13.83 | -17.12 | -11.96 | -12.76 | -16.99 |
| k, worse plane | 1.667 | 1.195 | 1.555 | 1.154 | 1.679 | 1.313 |
| |delta| max | 0.984 | 0.985 | 0.983 | 0.984 | 0.986 | 0.986 |
| flatness (dB) | 0.418 | 0.629 | 0.477 | 0.701 | 0.336 | 0.532 |
| .ac against transient (dB) | 0.0004 | 0.0068 | 0.0014 | 0.0081 | 0.0004 | 0.0061 |
| P1dB (dBm) | 8.13 | 7.40 | 7.54 | 6.90 | 8.18 | 7.39 |
| worst Vds at P1dB (V) | 1.279 | 1.159 | 1.217 | 1.111 | 1.269 | 1.146 |
| PAE (%) | 29.4 | 26.2 | 27.8 | 24.6 | 28.8 | 25.8 |
| decay ratio | 0.0033 | 0.0104 | 0.0075 | 0.0090 | 0.0044 | 0.0120 |
| Iq (mA) | 8.645 | 8.416 | 8.652 | 8.445 | 8.754 | 8.505 |

In the same run the kick's worst on the extracted driver is OUT at 1 nH at typical and fast_cold
and the M1 gate at 0 nH at slow_hot. Its period check's largest one-period figure is 7.3e-4 at
typical, 6.1e-4 at slow_hot and 5.5e-4 at fast_cold (two periods apart 5.4e-4, 6.7e-4 and 6.3e-4),
against at most 3.4e-4 on the schematic, so the numerical floor of the extracted cell at reltol
3e-5 leaves less than a factor of 1.4 under the 1e-3 that fails a run.

`signoff extract` does not give the same wiring network twice. Three extractions of the driver at
82c6982 gave three netlists with the same devices, capacitors and resistor values, in which device
terminals join other points of the wiring network, and the extracted figures move with them. The
clean clones' `.ci/run` at 872ea51 and at 82c6982, of one layout, agree on P1dB within 0.0002 dB and
on the largest Vds within 0.9 mV. The kick does not. Its worst decay ratio at fast_cold was 0.0100
and 0.0118 in those two runs, and 0.0101, 0.0117 and 0.0061 in three runs of `signoff sim
signoff/driver.toml kick --corner fast_cold` at 82c6982, where the ratio at OUT and 1 nH alone
ranged from 0.0009 to 0.0101. The clean clones' `.ci/run` at acf97b8, 22bdf11 and 9a5f672 gave
0.0047, 0.0047 and 0.0120. On the extracted
cell, where the drive itself repeats only to 5e-4 to 7e-4 of its half swing, the figure shows the
row met by a factor of 8 or more, and its digits beyond that do not repeat.

A chip team would choose the match on the extracted cell, and `sizing.py --match-on` does that
with the committed sizes. On the netlist of `signoff extract signoff/driver.toml driver` at 22bdf11
it took a 4.20 nH choke in place of 5.23 nH, because extraction adds capacitance at OUT, the same
2.354 pF blocking capacitor, and 0.006 pF and 10.0 nH at the input in place of 0.003 pF and 11.0 nH.
`signoff sim signoff/driver.toml BENCH --corner typical` with that match, against the clean clone's
`.ci/run` at 22bdf11 with the committed one, both on the extracted driver at typical:

| row at typical, extracted | match chosen on the schematic | match chosen on the extracted cell |
|---|---|---|
| gain (dB) | 10.76 | 10.91 |
| S11 max (dB) | -13.83 | -15.10 |
| k, worse plane | 1.195 | 1.195 |
| |delta| max | 0.985 | 0.985 |
| flatness (dB) | 0.629 | 0.452 |
| .ac against transient (dB) | 0.0068 | 0.0044 |
| P1dB (dBm) | 7.40 | 7.40 |
| worst Vds at P1dB (V) | 1.091 | 1.082 |
| PAE (%) | 26.2 | 25.9 |
| decay ratio | 0.0087 | 0.0171 |

The match on the extracted cell brings flatness under the 0.5 dB stretch row at typical and buys
0.15 dB of gain. The decay ratio doubled, at OUT and 0 nH, but extractions of one layout already
spread that figure by a factor of 2.5 (see below). The committed match stays the schematic's for
now, because the sizing study, the schematic's rows and the sizing's own check of S11 are all
taken with it. The Vds figures of this table read M2 at the port (DR42).

The extracted driver loses 1.8 to 2.3 dB of gain, of which the stack's own extraction takes most
(the held drive of `benches/stack_timing.py` lost 2.1 dB with the extracted stack alone). P1dB
falls by 0.6 to 0.8 dB and stays 1.4 dB over the layout's 5.5 dBm budget at slow_hot. Flatness
misses its stretch row after extraction. The drawn cell's area is 19,575 um2 of the 20,000 um2
stretch row, and its MIM 8,312 um2, which `tests/test_cases.py` adds to the MIM of the cases and
the variants under rule MIM.gR. The extracted netlist of the run at 9a5f672 has 1.332 fF from OUT
to g1, over the 1 fF the plan asked for. The stack cell alone gives 1.23 fF of it, between its
drain strips and the gate bars of its own rows, so the driver's wiring adds 0.1 fF.

Over the 40 mismatch samples at typical, Iq has a sigma of 0.285 mA on the extracted netlist in the
run at 9a5f672 (largest 9.00 mA, sample 17; 0.271 mA and 8.94 mA, sample 14, at 22bdf11, because
the extraction lists the devices in another order and the seeds fall on other fingers) and 0.308 mA
on the schematic (largest 9.33 mA, sample 20). The extracted
netlist lists each of the stack's 180 fingers as a device, and the kit draws a threshold, a current
factor and a width and a length offset for each, so the stack's share of the spread averages over
its fingers. On the schematic the stack is one instance with `m = 2`, which draws one length offset
for all 540 um of it. On silicon every finger's edges vary on their own, so the extracted figure is
the one that describes the silicon, as far as the kit's mismatch model describes local variation.

### Testbench fixture and benches

Every bench of the driver instantiates `fixture` from `benches/fixture.spice`: 50 ohm ports (port
sources that also serve .sp), the choke from the supply to OUT with a series capacitor to the output
port, a series inductor from the input port and a shunt capacitor at IN, the 50 uA sink on IREF and
the supply inductance at the VDD pin (`lsupply`, 0 by default, at Q = 10). Every inductor is an
ideal L with 5 |X(2.5 GHz)| in parallel and every capacitor an ideal C with |X(2.5 GHz)| / 5 in
series. The VDD pin's feed is a subcircuit of its own, `vdd_feed`, which the sp bench also uses at
the cell's own pins. The driver is listed with `parasitics = "rc"`, so the sign-off judges every
row on its layout, extracted with wiring resistance, and `--schematic` runs a bench on the schematic.

| bench | deck | analysis | figures |
|---|---|---|---|
| quiescent | `benches/quiescent.spice` | operating point | `iq_ma`, every DC current of the bench's 1.2 V sources (the choke's and the VDD pin's, so the mirror's reference branch is in), and `mid_v`, the middle node |
| sp | `benches/sp.spice` | .sp from 0.1 to 10 GHz at 40 points a decade and from 2.4 to 2.6 GHz in 10 MHz steps, on two planes, at 0, 0.4 and 1 nH at the VDD pin | `gain_db`, `s11_max_db`, `flatness_db`, `k_min`, `delta_max` |
| smallsignal | `benches/smallsignal.spice` | .ac at 2.5 GHz, and a -30 dBm transient of 20 ns at 5 ps and reltol 1e-4 | `gain_ac_db`, `gain_tran_db`, `gain_error_db` |
| compression | `beamlay/compression.py` with `benches/stepped.spice` and `benches/held.spice` | a stepped-drive transient, then held drives of 40 ns at 10 ps, at 0 nH | `p1db_dbm`, `vds_max_v` and each device's `vds_m1_v` and the like, `pae_pct`, and `small_signal_gain_db`, `p1db_in_dbm` and the drive, powers and currents of the PAE |
| kick | `beamlay/kick.py` with `benches/stepped.spice` and `benches/kick.spice` | the stepped sweep, then a held drive with a 1 ns, 1 mA pulse into the M1 gate, `mid` and OUT in turn, at 0 and 1 nH | `decay_ratio`, the ratio of each node and inductance, and the period check's figures |

The sp bench holds two copies of the driver. One sits in the fixture, on ports 1 and 2. The other
has ports 3 and 4 on its own IN and OUT pins, with OUT fed from 1.2 V through an ideal 1 mH choke and
blocked by an ideal 1 uF capacitor, its VDD pin fed through `vdd_feed` and IREF drawn by an ideal
sink. A `foreach` loop steps `lsupply_nh` through 0, 0.4 and 1 nH on both copies at once, and each
plane's two-port goes to a table of its own (`fixture_band_0.4`, `cell_wide_1` and so on). The
bench's post step, `python -m beamlay.rf sp`, reads the tables. It prints k and |delta| on each
plane at each inductance (`k_min_cell_0p4nh`, with the frequency of each worst point), and gain,
S11 and flatness through the fixture at each inductance. The row figures are the gain, S11 and
flatness through the fixture at 0 nH, and k and |delta| as the worse over both planes and all
three inductances, over both grids. The fixture's loss raises k, so the cell plane is the one
that binds. `coupling_ff` (0 by default) adds a capacitor from OUT to the M1 gate of both copies,
which is how the margin of DR23 is studied:

```sh
signoff sim signoff/driver.toml sp --schematic --at coupling_ff=0,1,2
```

The smallsignal bench drives port 1 with a 20 mV sine, which is -30 dBm available from 50 ohm. Its
post step, `python -m beamlay.rf smallsignal`, takes the source's open-circuit voltage as
`v(rfin) - 50 i(vport1)` and the fundamental at RFOUT from a DFT over the last 10 periods, which
divide into the 5 ps step exactly. The transducer gain is 2 |V(RFOUT)| / |Vs| both from .ac and from
the transient. The post step refuses a waveform whose last 5 periods differ from the 5 before them
by more than 0.02 dB, because such a run has not settled.

At e86ac48, `signoff sim signoff/driver.toml sp --schematic` and the same command for smallsignal
gave these figures of the schematic. k and |delta| are the worst over 0, 0.4 and 1 nH, and the other
figures are through the fixture at 0 nH. The layout's section above gives the extracted cell's.

| corner | \|S21\| (dB) | S11 max (dB) | flatness (dB) | k, cell | k, fixture | \|delta\|, cell | \|delta\|, fixture | .ac against transient (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 12.84 | -15.11 | 0.418 | 1.667 | 4.13 | 0.638 | 0.984 | 0.0004 |
| slow_hot | 12.65 | -17.12 | 0.477 | 1.555 | 3.89 | 0.648 | 0.983 | 0.0014 |
| fast_cold | 12.60 | -12.76 | 0.336 | 1.679 | 4.47 | 0.628 | 0.986 | 0.0004 |

Flatness meets its 0.5 dB stretch row on the schematic at every corner since step 8 of the sizing
takes the flattest input match (`doc/driver_sizing.md`). At 46ce99d, with the sizing at 5.5 dBm and
the lowest-S11 match, it was 0.506, 0.556 and 0.433 dB. On the fixture plane |delta| peaks at
0.1 GHz, where both DC-blocked ports reflect nearly all their power (DR34). With `coupling_ff` at 1
and 2 fF, k on the cell plane fell to 1.67 and 1.66 at fast_cold and to 1.51 and 1.46 at slow_hot.
The extracted driver's figures are in DR23 of `doc/design_review.rst`.

### Compression and kick benches

The compression and kick benches run several transients a corner and choose the later ones from the
first, so the sign-off runs them as commands (`python3 -m beamlay.compression` and
`python3 -m beamlay.kick`) once a corner. Each writes its decks into the run's folder from the
templates in `benches/`, around the header and netlist that the sign-off names in
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the fixture at 0 nH unless stated. The decks set
reltol themselves and use the KLU solver, which ran a held drive of the extracted stack 2.5 times as
fast as the default solver with the same output power and Vds to 0.1 mV (see below).

The stepped sweep holds -30 dBm for 25 periods and then raises the drive every 6 periods, through
-20, -16, -13 and -11 dBm and on from -10 to +4 dBm in 1 dB steps. Its amplitude changes at whole periods,
through a current source across port 1's own 50 ohm, and the gain of each step is read over its last
3 periods. The sweep's 1 dB point is never reported. It places the held drives, which are the
small-signal drive at -30 dBm and four drives at -0.5, 0, +0.5 and +1 dB from the sweep's point.
Where fewer than two of them lie on either side of the 1 dB point, up to three more are added 0.5 dB
further out on that side. Each held drive is a 40 ns transient at most 10 ps a step and reltol 1e-4,
read over its last 10 periods. The simulator's own points are interpolated (cubic) onto 40 points a
period, and a DFT over whole periods gives the fundamental at RFOUT. Output power is |V|^2 / 2 / 50
ohm, and input power is the source's available power. A held drive whose output over its last two
periods differs from the two before by more than 0.01 dB has not settled, and the bench fails.

P1dB is the output power where the gain is 1 dB under the small-signal gain, linear in dB between the
two held drives around it. With drives 0.5 dB apart, this interpolation reads a curve of the form
G - 10 log(1 + P/Psat) within 0.006 dB. At the first held drive at or above the P1dB drive, the bench
prints the peak Vds of each device over the read periods (`vds_m1_v`, `vds_m2_v`, `vds_m1r_v`,
`vds_m2r_v`, and `vds_mp1_v` and `vds_mp2_v` for the mirror's PMOS, source to drain), the largest as
`vds_max_v`, and PAE as (Pout - Pin) / PDC. PDC is 1.2 V times the mean current of both sources of
the bench, the choke's and the VDD pin's, so the reference branch is in.

On this driver the stepped sweep's 1 dB point lies 0.1 to 0.25 dB under the held one, because the
bias lags each step (DR15 found it reading high on the plan's cell). The kick bench therefore runs
the same sweep, from the same code in `beamlay/compression.py`, and drives 0.5 dB over its 1 dB
point, which puts the kick at or just over P1dB. The drive is held for five times the sizing's
slowest bias pole (`figures.pole_ns` in `sizing.json`, 3.8 ns) and then ten periods more, so the
pulse starts at 23.2 ns. Each run puts a 1 mA pulse of 1 ns (10 ps edges) into one node, and its own
waveform before the pulse serves as the undisturbed run, continued after the pulse by repeating its
last period. The decay ratio is the peak of the residual from 20 to 22 ns after the pulse starts over
its peak in the first 2 ns, at the node that took the pulse, and `decay_ratio` is the worst over the
three nodes and both inductances. Before the pulse, the period check compares every sample of the
last ten periods at the M1 gate, `mid` and OUT with the sample one period earlier and two periods
earlier, each over the node's half swing. Where any one-period figure reaches 1e-3, the run's ratio
is 1. A subharmonic gives a large one-period figure and a small two-period one, and a drift gives a
two-period figure twice the one-period one. The kick runs use reltol 3e-5, because at 1e-4 the
simulator's steps vary from period to period and a clean drive repeated only to 8e-4 of its swing at
typical (2.4e-4 at 3e-5). Gear integration at 1e-4 repeated as well, but its damping would also
shorten a residual that rings, so the kick keeps the trapezoidal rule.

The kick bench's six runs are independent once the sweep has set the drive, and so are the
compression bench's small-signal drive and its first four held drives. Each bench runs them at the
same time on the cores that its process may use (two under `taskset -c 0,1`), one thread each, so
that the sign-off's last corner no longer runs alone on one of the two cores. The figures do not
depend on it: `signoff sim signoff/driver.toml compression --schematic` and the same for kick gave
every figure to the digits printed, with the runs side by side, as with the runs one after another
at 48d90f6.

The parameter `refine` divides the step and reltol of both benches, which is how the figures are
shown to have converged, and `compare` turns the kick bench into the comparison of the two ways of
continuing the undisturbed run (a run of its own, and the last period repeated), at the M1 gate and
0 nH:

```sh
signoff sim signoff/driver.toml compression --schematic --corner slow_hot --at refine=1,2
signoff sim signoff/driver.toml kick --schematic --corner slow_hot --at compare=1
```

At 872ea51, `signoff sim signoff/driver.toml compression --schematic` and the same command for kick
gave these figures of the schematic, the same as at 0217b0f. The Vds figures are from the same
compression command at 48d90f6, which gave the table's other compression figures again to the digits
shown. Before 48d90f6 the bench read M2's drain at the port, and gave 1.207, 1.147 and 1.231 V for
it (DR42). The stepped sweep's figure is the output power at its own 1 dB point, from the line that
the bench writes to its log. The largest Vds is M2's at every corner, and PAE is taken at the first
held drive over P1dB.

| corner | P1dB, held (dBm) | stepped sweep (dBm) | small-signal gain (dB) | Vds M1, M2, M1R, M2R (V) | Vds MP1, MP2 (V) | PAE (%) | kick drive (dBm) | decay ratio, worst |
|---|---|---|---|---|---|---|---|---|
| typical | 8.13 | 7.93 | 12.82 | 0.895, 1.279, 0.511, 0.090 | 0.623, 0.659 | 29.4 | -3.39 | 0.0033 (M1 gate, 0 nH) |
| slow_hot | 7.54 | 7.33 | 12.63 | 0.889, 1.217, 0.505, 0.092 | 0.653, 0.654 | 27.8 | -3.80 | 0.0075 (M1 gate, 0 nH) |
| fast_cold | 8.18 | 7.94 | 12.58 | 0.908, 1.269, 0.501, 0.074 | 0.574, 0.679 | 28.8 | -3.14 | 0.0044 (OUT, 0 nH) |

The decay ratio at each node (M1 gate, `mid`, OUT) was 0.0033, 0.00022 and 0.0019 at 0 nH and 0.0033,
0.00021 and 0.0019 at 1 nH at typical, 0.0075, 0.00043 and 0.0034 and then 0.0075, 0.00043 and 0.0035
at slow_hot, and 0.0015, 0.0013 and 0.0044 and then 0.0015, 0.00014 and 0.0014 at fast_cold. The
period check's largest one-period figure over the three nodes and both inductances was 3.4e-5 at
typical, 5.2e-5 at slow_hot and 3.4e-4 at fast_cold, and the largest two-period figure 7.2e-5, 1.1e-4
and 3.1e-4. `--at refine=1,2` at slow_hot gave P1dB of 7.537 and 7.524 dBm (0.013 dB apart), and at
48d90f6 M2's Vds of 1.2166 and 1.2153 V. At 872ea51, `--at compare=1` at slow_hot gave a decay ratio of 0.00739 with
the continuation from a run of its own and 0.00751 from the repeated period. The two continuations
differed by at most 1.2e-4 of the residual's early peak over 20 to 22 ns (7.5e-5 at fb001e9, on the
sizing at 5.5 dBm), so the bench relies on the repeated period and saves the undisturbed run.

`tests/faults/halve_cs_fingers.patch` halves the stack's `nf` in `sizing.json` (45 to 22), which
halves M1, M2 and, through the unchanged replica, the stack's current. At 872ea51 the compression
bench held the patched schematic's P1dB at 7.72, 6.42 and 8.11 dBm (typical, slow_hot, fast_cold),
1.1 dB under the unpatched driver at slow_hot, with 2.5 to 2.7 dB less small-signal gain. The
narrower stack still reaches the drain swing that Ropt sets, at 1.6 to 2.4 dB more drive, so P1dB
stays over its 4 dBm row, and the fault has no `[[fault]]` entry. Now that the driver is drawn, the
patched `make driver` stops: the halved stack would put 1.14 mA on each diffusion strip at its
25 mA, against the 0.6 mA that a Metal2 drain strip carries, and the cascode refuses it, so the fault
cannot be built on the layout either. It stays in `signoff/pending` with these figures.
`tests/faults/double_mirror_ratio.patch` is judged on the extracted driver: in the clean clone's
`.ci/run` at 872ea51 its Iq came to 15.90 to 15.98 mA, over the 12 mA row, with the mirror drawn in
three rows.

The layout runs these benches on an extracted netlist whose M1 and M2 are 180 finger devices. The
case list holds the sized stack (`cascode_nmos_wf6_nf45_n2_l0p13_i25`, extracted with
`parasitics = "rc"`, 1,404 resistors), and `benches/stack_timing.py` puts its extracted netlist in
place of M1 and M2 in the driver's netlist and times one held drive and one kick run at slow_hot,
one thread each. At 872ea51, where runs of a few seconds shared the 8 cores for part of the time,
and at fb001e9 for the stack of the earlier sizing (Wf 6 um, Nf 48, n 2, 192 finger devices):

| netlist | held drive, 40 ns at reltol 1e-4 | kick run, 45.2 ns at reltol 3e-5 |
|---|---|---|
| schematic | 1.6 s | 2.7 s |
| schematic with the extracted stack | 64.4 s | 80.9 s |
| the same, earlier sizing | 65.9 s | 78.5 s |

A kick run at reltol 1e-5 took 157 s on the earlier sizing's netlist. From these times a corner of the
compression bench (the 55.6 ns sweep and five held drives) comes to about 7 minutes and one of the
kick bench (the sweep and six runs) to about 9.5 minutes, against 4 and 5 minutes in the plan's
budgets, so on 2 cores the two benches alone would take about 25 minutes of the sign-off's 35. The
same held drive also lost 2.1 dB of gain to the extracted stack (9.64 against 11.73 dB at -5.2 dBm
in on the earlier sizing, 9.88 against 11.98 dB at 872ea51), which the layout and the fixture's
match will have to answer for. In scratch runs of this held drive on the earlier sizing, not kept,
the default solver took 148 s against 58 s with KLU while other runs shared the machine, and the
output power and every Vds agreed to 0.1 mV and 0.001 dB.

On the whole extracted driver the benches take longer still. `.ci/run` on a clean clone, held to
two cores with `taskset -c 0,1` and alone on the machine, took 53.9 minutes at 872ea51 (7.5 minutes
of unit tests and 45.3 minutes for the specification's benches), 47.1 minutes at 82c6982 (7.4 and
38.6 minutes) and 59.3 minutes at 2f0e59f (7.3 and 50.7 minutes), with the same design. At
9a5f672, with the nine variants in DRC, LVS and extraction and the benches' transients side by side,
it took 57.4 minutes (9.7 minutes of unit tests, the sign-off's spec check 46 minutes by its own
count) with the machine otherwise quiet. Runs that shared the machine with other work took 58.4
minutes at 22bdf11 and 66.5 minutes at 2cf47e2, over the 60 minutes of CI. The benches are over
the plan's 35 minutes for the sign-off. On 8 cores shared with other runs, the compression
bench took 15 minutes of wall time for its three corners (26.5 minutes of processor time) and the
kick bench 23 minutes (48 minutes).

Both commands exit with 1 and print no figure when ngspice fails or a table is missing, empty,
garbled or ends early, when the drives never compress by 1 dB up to +4 dBm or the lowest is already
compressed, when two held drives do not lie on each side of the 1 dB point, and when a held drive has
not settled. `tests/test_compression.py` and `tests/test_kick.py` hold the DFT power of a sine
against a hand calculation, the 1 dB point against compression curves known in closed form with
their drives in both orders, each worst (device, node and inductance) in both orders, the period
check on a clean drive, a subharmonic at -60 dBc (2e-3) and a drift, and the decay ratio of an
exponential against its hand value. One held drive of the driver at typical is held against the
quiescent bench (the supplies' mean current within 1 % of Iq and M1's peak Vds within 20 mV of the
middle node at -30 dBm), and its PAE against a hand calculation from its own output power and
currents. Each device's peak Vds at one held drive near P1dB (-3.4 dBm at typical) is held within
5 mV of a second simulation of the same drive, `tests/cases/compression/held_vds.spice`, which
measures each device between its drain and source nodes with .meas, nodes that the test reads from
the driver's netlist. A patch of the held deck that reads M2's drain at the port again
(`tests/cases/compression/port_for_drain.patch`, applied to a copy) misses it by more than 5 mV.
`tests/test_decks.py` holds every deck of `benches/` to define no vector under the name of a node of
its circuit, because such a vector shadows the node in every later `v()` (DR42).

`beamlay/rf.py` exits with 1 and prints no figure when a table is missing or empty, when a line
holds a word that is not a number, a value that is not finite or a count that differs from the
header, when the header names other than S-parameters of exactly two ports, and when a grid does not
reach both ends of the band a figure is taken over. `tests/test_rf.py` holds k against scikit-rf's
`stability` and |delta| against the determinant of its S matrix, on a FET model that is unstable
bare and stable when loaded, and gives every worst (k, |delta|, S11) two frequencies in both orders.
It also holds the sp bench's |S21| at 2.5 GHz within 0.01 dB of an .ac run added to the same deck,
and the smallsignal bench's transient gain within 0.01 dB of a hand calculation, on a linear two-port
of gain 5 (13.98 dB) that `tests/cases/rf/linear_fixture.spice` puts in place of the fixture and
the driver.

`make touchstone` (part of `make`) runs the sp bench at every corner outside the sign-off and writes
the cell plane at 0 nH as `build/touchstone/driver_typical.s2p` and the like through scikit-rf:
port 1 on IN, port 2 on OUT, 50 ohm, the bias fed as in the bench. A chip team that simulates the
driver in its own tools adds its matching and supply wiring to these files. These files are of the
schematic and carry no layout parasitics, so they give the schematic's gain and k, not the drawn
cell's.

The testbench of the bias mirror, `benches/bias_mirror/run.py`, runs ngspice at the three corners
of the specification and rewrites the generated tables of its datasheet, `doc/bias_mirror.rst`
(`make datasheets`). Besides the block's own 2:7, it runs a copy of the block's netlist at the
doubled ratio, 2:14, and 40 seeded mismatch samples of 2:7 at the typical corner. A unit test
fails when the committed tables differ from a fresh run.

## Checks

`python -m beamlay.rings LAYOUT.gds` checks every guard ring of a layout. Each instance of a cell
whose name starts with `guard_ring` must hold exactly one closed p+ loop and one closed Metal1 loop,
and every NMOS gate must lie inside a closed p+ loop. The same command checks that every rppd is
contacted: each body (poly under SalBlock and pSD) must have two heads, and each head a contact
under Metal1. `--only rppd` runs that part alone, and then fails when the layout holds no rppd. The parameter points in
`tests/cases/primitives.toml` are drawn into cells of their own and signed off for DRC, LVS and
extraction. `doc/design_review.rst` lists the findings of the design review and what covers each.

`python -m beamlay.extracted NETLIST A B [A B ...]` prints the wiring capacitance between each pair of
nets of a netlist that `signoff extract` wrote, one line such as `D-G1 = 1.368 fF` for each. With
`parasitics = "rc"` a net is split into pieces such as `D__label4xt27`, and the capacitors of all its
pieces count. A missing or empty netlist, a line it cannot parse, a net that appears nowhere in it and
a net paired with itself are errors that exit with 1, so a misspelt net never reads as 0 fF. The
extractor puts capacitance to the substrate on the net that ties it, which is B in an NMOS cell.
`tests/test_extracted.py` extracts a Metal3 plate under a Metal4 plate, 40 um square, and holds their
coupling against the area capacitance of the process specification. The study below reads its netlists
with the same module.

`make study` rewrites `doc/pcell_comparison.md`, which holds our transistor, resistor and MIM unit
against the kit's SG13_dev PCells at three points each. Both views are extracted by `signoff
extract`, and their sizes must agree within 1 %. The PCells are drawn into `build/study` only, and
never into a product cell. The study is not part of `make test`.
