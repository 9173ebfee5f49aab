# Sizing of the band 7 driver

The driver's sizes come from `blocks/driver/sizing.py`. It turns a P1dB target at slow_hot into a
load line, a stack width, finger and replica sizes, the bias network and the fixture's matching,
and writes `blocks/driver/sizing.json`, which the schematic, the layout and every bench read. This
document is the trade-off study behind four of its choices: the target, the finger width, the
replica's size and the input match that sets the band's flatness.

`blocks/driver/study.py` (`make sizing_study`) runs the sizing script at each point of the study
and then the project's own sp, compression and quiescent benches on the driver's schematic netlist,
through the testbench fixture, at the three corners of the specification. It writes the results to
`doc/driver_sizing.json` and the tables and figures below from them. A unit test runs the benches
again at the committed sizes and holds their rows of every table to that fresh run. The other rows
(the targets, finger widths and replica sizes that were not chosen) come from the study's run at
the commit that the generated part names, and no test repeats them.

## The P1dB target

The layout's budget asks for 5.5 dBm of P1dB at slow_hot after extraction. With the script's old
target of 5.5 dBm the schematic gave 6.52 dBm there, which left only 1 dB for gate resistance,
wiring and the capacitance that extraction adds at OUT (DR33). We raised the target until the
schematic's held P1dB at slow_hot reached 7.5 dBm, and asked the same sizing to keep the gain at
slow_hot at 12.5 dB or more, k on the cell plane at 1.2 or more at every corner and supply
inductance, the worst Vds at P1dB under 1.46 V and Iq at typical at 9 mA or less.

The held P1dB follows the target almost dB for dB. The target sets Ropt = Vswing^2 / 2P, and the
swing is fixed by the knee of the stack and the Vds budget, so a higher target is a lower load line
for the same swing. The width that step 4 asks for barely moves (around 540 um), because the gate
swing that it derives from the larger fundamental grows too, and the stack carries the larger peak
at a higher current density. The gain at slow_hot rises with the target (11.65 dB at 5.5 dBm, 12.65
dB at 6.5 dBm), because ROUT at 200 ohm takes a smaller share of the drain's power on a lower load
line. k stays between 1.54 and 1.57, the worst Vds between 1.27 and 1.29 V and Iq between 8.6 and
8.9 mA, which moves with the mirror's ratio, while PAE rises from 23.7 to 31.7 %. The lowest target
that meets everything is 6.5 dBm, at 7.54 dBm, so the script now takes the 4 dBm row and 2.5 dB. No
figure binds there, but the aim is met by only 0.04 dB. 7.0 dBm gives 8.05 dBm, but since the RB
loop of DR38 its sizing ends at RB 1020 ohm with a pole of 4.01 ns, and its gain of 12.23 dB is under
the 12.5 dB that the study asks. Before, it ended at RB 870 ohm and 3.63 ns with 12.61 dB, and step
8 took another input network there (10.0 nH from the port and 0.039 pF at IN, against 11.0 nH and
0.003 pF). Which of the two changes moved the gain was not looked into.

The worst Vds is that of M2. Before 48d90f6 the compression bench read M2's drain at the
output port, the far side of the blocking capacitor, instead of at OUT (DR42 in the design review),
which put the column 0.04 to 0.1 V low (1.19 to 1.24 V). Read at OUT, it is 1.27 to 1.29 V, still
0.17 V under the 1.46 V that the study asks, so the choice of target stands.

ROUT at 200 ohm and CSTAB at 1.5 pF came from the layout. With the 250 ohm and 2 pF of the first
sizing the drawn cell's k on the cell plane fell under 1 at slow_hot (the README's layout section
says why), and the whole study was run again with the new values. With them the flattest input
match also gives more gain than the best-matched one (see Flatness).

We stopped the study at 7.5 dBm for two reasons. R_net, the load that the output network must
present beside ROUT and the choke's loss, falls towards the 50 ohm port as the target rises (56.9
ohm at 7.5 dBm). Near 8 dBm it would fall under 50 ohm, which the fixture's output L-section (the
choke across OUT and a series capacitor to the port) cannot present, and step 8 refuses it. The
stack's average current at the P1dB drive also rises with the target (18.1 mA at 6.5 dBm and 20.0
mA at 7.5 dBm, the most over the corners), and its wiring is drawn for 25 mA. A chip team that needs
more P1dB would step the output network down and redraw the stack's wiring for the higher current,
not just raise the target.

## Finger width

The schematic sees no gate resistance, so the finger width leaves P1dB at 7.5 to 7.6 dBm at slow_hot
whatever it is. Narrow fingers lose gain on the schematic all the same (11.53 dB at 1 um against
12.65 dB at 6 um), while k stays between 1.52 and 1.63. The width mostly moves what the drawn stack
costs: its gate resistance and gate corner 1 / (2 pi Rg Cgg), its count of finger devices and its
area. Step 5 takes the widest finger whose gate corner stays 20 times over 2.5 GHz. 8 um fingers
are refused outright, because 25 mA puts more current on one diffusion strip than its Metal2 drain
strip carries. 6 um keeps the gate corner at 83 GHz, 33 times the carrier, with the fewest finger
devices (180) and the least area (1041 um2) of the widths that remain, and the most gain. The
count of finger devices sets the time of every extracted transient of the sign-off, which is the
tightest budget of the project. 4 um would buy a gate corner of 136 GHz for half as many devices
again and 0.5 dB less gain, so a chip team would take 6 um. Each width's replica keeps about the
chosen replica's 12 um in an even count of fingers, because the layout draws it with a dummy gate at
each end (4 fingers at Wf 4).

## Replica size

The replica's two fingers set most of the spread of Iq, because their area is about a
forty-fifth of the stack's and the threshold mismatch falls with the square root of area (DR35).
Doubling the replica halves its share of the variance and costs the current of the replica branch,
which the mirror's ratio doubles with it so that Iq stays put, and the area of the wider replica and
the larger mirror.

The spread fell less than that. From 2 to 8 fingers the sigma of the 200 samples went from 0.395 to
0.304 mA, not to half, because two parts of it do not shrink with the replica. The kit draws one
length offset for each instance whatever its m (2 nm on 0.13 um, about 1.5 % of the current of
each of M1 and M1R), and the mirror's own mismatch stays. A Pelgrom estimate from the kit's
parameters and the run's gm/Id of M1R (11.7 per volt) gives 0.375 mA at 2 fingers, of which the
replica's threshold is 3.7 % of Iq and the two lengths 2.2 %. The 8 finger replica also needs a
mirror of 1:14, whose ratio lies 1.6 % off, and its Iq came to 9.12 mA at typical, over the 9 mA
the study asks.

All 40 of the sign-off's samples stay under 9.5 mA with the two fingers the driver had (largest
9.33 mA), so the rule keeps two fingers at the least current. The 200 samples of other seeds
reach 10.03 mA with two fingers and 10.02 mA with four, so four fingers would buy 0.06 mA of sigma
for 175 uA more in the replica branch and 259 um2, without lowering the largest sample. Both stay
well under the 12 mA row.

The last table gives Iq and its spread at the other two corners too, from the kit's mismatch sections
of each corner's process and the same 40 seeds. Iq moves by only 0.11 mA over the corners, because the
replica tracks the stack. The spread is widest at fast_cold (sigma 0.336 mA), whose largest sample,
9.519 mA, lies 0.02 mA over the 9.5 mA that the rule above asks at typical. The specification's
mismatch row is judged at typical only, and 12 mA is still 2.5 mA away.

## Flatness

Half the peak-to-peak of |S21| over 2.4 to 2.6 GHz missed its 0.5 dB stretch row at typical and
slow_hot (DR36). The second flatness table shows where the slope comes from. The cell with its
output network, from IN to the output port, varies by 0.04 dB across the band, so neither the output
network nor the cell's own poles set it. The input network does. IN looks like a capacitor of about
20 - j173 ohm at typical (CIN in series with the gate network and the gate of M1), and the fixture
resonates it with a series inductor whose own loss at Q = 5 brings the real part up to the port. The
voltage at IN then follows the input's falling reactance, about 1/f, and the input network's gain
falls by 0.8 to 0.9 dB from 2.4 to 2.6 GHz.

Step 8 used to take the input network with the lowest worst S11. It now takes the flattest |S21|
among the networks whose worst S11 at typical stays 0.1 dB under -15 dB, from the impedance of IN
and the transfer from IN to the output port, which an .ac run of each gives. At the chosen sizing it
takes 11.0 nH from the port and almost no shunt capacitor (0.003 pF against 0.0995 pF and 9.09 nH),
and the input network's gain falls by 0.80 dB across the band instead of 0.93 dB. Flatness comes
under 0.5 dB at every corner (0.418, 0.477 and 0.336 dB) and the gain rises by 1.3 dB, at the cost of
S11 at fast_cold, which rises from -16.8 to -12.8 dB against the -10 dB row. A lower Q at the input (a
larger CIN, or a resistor that loads IN) should flatten the band further at some gain, and was not
tried. On the extracted cell the same match gives 0.53 to 0.70 dB, over the stretch row (see the
README's layout section).

<!-- begin of the part generated by blocks/driver/study.py -->

Written by `blocks/driver/study.py` at commit 68d2cdf from its own runs, on the driver's schematic netlist through the testbench fixture.

### The P1dB target

Each row is one run of the sizing script at the target, its held P1dB, gain, PAE and flatness at slow_hot, its lowest cell-plane k over the three corners and 0, 0.4 and 1 nH, its worst Vds at P1dB and the largest average current through the choke at that drive, over the three corners, and its Iq at typical. Misses names each figure that falls short of what the study asks of the chosen sizing. The chosen target is 6.5 dBm, and the figures that bind it: none.

| Target (dBm) | Ropt (ohm) | R_net (ohm) | Wf / Nf / n | Mirror | P1dB (dBm) | Gain (dB) | k, cell plane | Worst Vds (V) | Drain current (mA) | Iq (mA) | PAE (%) | Flatness (dB) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.5 | 52.2 | 83.3 | 6 / 47 / 2 | 7:24 | 6.56 | 11.65 | 1.568 | 1.286 | 16.2 | 8.945 | 23.7 | 0.454 | p1db, gain |
| 6.0 | 49.2 | 75.6 | 6 / 46 / 2 | 2:7 | 7.04 | 12.21 | 1.545 | 1.281 | 17.1 | 8.832 | 25.7 | 0.464 | p1db, gain |
| 6.5 | 46.5 | 68.6 | 6 / 45 / 2 | 2:7 | 7.54 | 12.65 | 1.555 | 1.279 | 18.1 | 8.645 | 27.8 | 0.477 | none |
| 7.0 | 43.9 | 62.4 | 6 / 45 / 2 | 2:7 | 8.05 | 12.23 | 1.565 | 1.270 | 19.0 | 8.645 | 29.6 | 0.459 | gain |
| 7.5 | 41.6 | 56.9 | 6 / 44 / 2 | 5:18 | 8.44 | 12.89 | 1.544 | 1.271 | 20.0 | 8.745 | 31.7 | 0.469 | none |

![P1dB and gain at slow_hot against the target](driver_sizing_target.svg)

### Finger width

Each row is the sizing script at 6.5 dBm with its finger width fixed, its figures at slow_hot but k, which is the lowest over the corners and supply inductances. The replica keeps about the chosen sizing's width in the row's own fingers, so that its bias pole and its mismatch stay comparable. The stack area is the bounding box of the cascode drawn for 25 mA, and the finger devices are those of M1 and M2 together, as the extracted netlist lists them. The script's own rule takes 6 um.

| Wf (um) | Nf | n | Replica fingers | Rg of M1 (ohm) | Gate corner (GHz) | fmax (GHz) | Finger devices | Stack area (um2) | Gain (dB) | k, cell plane | P1dB (dBm) | PAE (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 62 | 10 | 12 | 0.49 | 380 | 62 | 1240 | 2706 | 11.53 | 1.566 | 7.57 | 27.0 |
| 2 | 58 | 5 | 6 | 0.94 | 213 | 48 | 580 | 1725 | 11.77 | 1.634 | 7.60 | 27.4 |
| 3 | 62 | 3 | 4 | 1.57 | 133 | 39 | 372 | 1314 | 12.06 | 1.571 | 7.54 | 27.4 |
| 4 | 46 | 3 | 4 | 1.55 | 136 | 40 | 276 | 1192 | 12.18 | 1.517 | 7.56 | 27.5 |
| 6 | 45 | 2 | 2 | 2.59 | 83 | 31 | 180 | 1041 | 12.65 | 1.555 | 7.54 | 27.8 |
| 8 | 34 | 2 |  | refused: current = 25 mA puts 0.735 mA on a diffusion strip, more than a Metal2 drain strip of 0.3 um carry (0.6 mA); widen wf or add fingers |  |  |  |  |  |  |  |  |

### Replica size

Each row is the chosen sizing with the replica at that many fingers of the stack's Wf and the mirror ratio following, Iq from the quiescent bench at typical, and its spread over the sign-off's 40 mismatch seeds (1 to 40) and over 200 more (1001 to 1200). Extra current and area are over 2 fingers, the area being the bounding boxes of the replica and the mirror.

| Replica fingers | Mirror | Iq (mA) | Replica current (uA) | Extra current (uA) | Extra area (um2) | Sigma, 40 (mA) | Largest, 40 (mA) | Sigma, 200 (mA) | Largest, 200 (mA) |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 2:7 | 8.645 | 175.3 | 0.0 | 0 | 0.308 | 9.332 | 0.395 | 10.030 |
| 4 | 2:14 | 8.820 | 350.6 | 175.3 | 259 | 0.270 | 9.383 | 0.337 | 10.023 |
| 8 | 1:14 | 9.115 | 696.6 | 521.3 | 246 | 0.250 | 9.590 | 0.304 | 10.185 |

![Sigma of Iq against the replica's size](driver_sizing_replica.svg)

### Flatness

The chosen sizing through the sp bench at every corner, with the input network that step 8 takes, the flattest |S21| whose worst S11 at typical stays 0.1 dB under -15 dB, and with the one it took before, the lowest worst S11. The second table splits |S21| at typical into two voltage gains, that of the input network, from what the source puts across a matched 50 ohm load to the voltage at IN, and that of the rest, from IN to the output port, computed from the impedance of IN and the transfer from IN with the output on its network.

| Input network | Shunt at IN (pF) | Series from the port (nH) | Corner | Flatness (dB) | S11 (dB) | Gain (dB) |
|---|---|---|---|---|---|---|
| flattest | 0.003 | 11.0069 | typical | 0.418 | -15.11 | 12.84 |
| flattest | 0.003 | 11.0069 | slow_hot | 0.477 | -17.12 | 12.65 |
| flattest | 0.003 | 11.0069 | fast_cold | 0.336 | -12.76 | 12.60 |
| lowest S11 | 0.0995 | 9.0852 | typical | 0.486 | -18.62 | 11.54 |
| lowest S11 | 0.0995 | 9.0852 | slow_hot | 0.525 | -16.83 | 11.34 |
| lowest S11 | 0.0995 | 9.0852 | fast_cold | 0.434 | -16.83 | 11.31 |

| Input network | Part | 2.4 GHz (dB) | 2.5 GHz (dB) | 2.6 GHz (dB) |
|---|---|---|---|---|
| flattest | port to IN | 10.811 | 10.481 | 10.014 |
| flattest | IN to the output port | 2.380 | 2.362 | 2.341 |
| lowest S11 | port to IN | 9.594 | 9.175 | 8.660 |
| lowest S11 | IN to the output port | 2.380 | 2.362 | 2.341 |

### The chosen sizing at each corner

Iq is the quiescent bench's at the corner, and its spread is over the sign-off's 40 mismatch seeds with the kit's mismatch sections of the corner's process. The typical row's spread is the replica table's row of the chosen replica.

| Corner | P1dB (dBm) | Gain (dB) | S11 (dB) | Flatness (dB) | k, cell plane | Worst Vds (V) | PAE (%) | Iq (mA) | Sigma of Iq, 40 (mA) | Largest Iq, 40 (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 8.13 | 12.84 | -15.11 | 0.418 | 1.667 | 1.279 | 29.4 | 8.645 | 0.308 | 9.332 |
| slow_hot | 7.54 | 12.65 | -17.12 | 0.477 | 1.555 | 1.217 | 27.8 | 8.652 | 0.269 | 9.235 |
| fast_cold | 8.18 | 12.60 | -12.76 | 0.336 | 1.679 | 1.269 | 28.8 | 8.754 | 0.336 | 9.519 |

<!-- end of the generated part -->
