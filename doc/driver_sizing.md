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
for the same swing. The width that step 4 asks for barely moves (570 to 530 um), because the gate
swing that it derives from the larger fundamental grows too, and the stack carries the larger peak
at a higher current density. Up to 7.0 dBm
the gain at slow_hot stays within 0.1 dB, k within 0.03, the worst Vds rises by 0.05 V and Iq moves
by 0.3 mA with the mirror's ratio, while PAE rises from 24.9 to 30.8 %. At 6.5 dBm the held P1dB
came to 7.49 dBm, just short, and at 7.0 dBm to 8.00 dBm with every other figure met, so the script
now takes the 4 dBm row and 3 dB. No figure binds at that target. At 7.5 dBm the flattest input
match (see Flatness) took 0.6 dB of gain, and the P1dB of 8.50 dBm would have left 0.13 dB of the
gain's margin.

We stopped the study at 7.5 dBm for two reasons. R_net, the load that the output network must
present beside ROUT and the choke's loss, falls towards the 50 ohm port as the target rises (56.9
ohm at 7.5 dBm). Near 8 dBm it would fall under 50 ohm, which the fixture's output L-section (the
choke across OUT and a series capacitor to the port) cannot present, and step 8 refuses it. The
stack's average current at the P1dB drive also rises with the target (18.2 mA at 7.0 dBm and 19.1
mA at 7.5 dBm, the most over the corners), and its wiring is drawn for 25 mA. A chip team that needs more P1dB would step the output network down and redraw the stack's
wiring for the higher current, not just raise the target.

## Finger width

The schematic sees no gate resistance, so the finger width leaves P1dB at 8.0 dBm at slow_hot
whatever it is. Narrow fingers lose gain on the schematic all the same (11.84 dB at 1 um against
13.20 dB at 6 um), with k rising as the gain falls. The width mostly moves what the drawn stack
costs: its gate resistance and gate corner 1 / (2 pi Rg Cgg), its count of finger devices and its
area. Step 5 takes the widest finger whose gate corner stays 20 times over 2.5 GHz. 8 um fingers
are refused outright, because 25 mA puts more current on one diffusion strip than its Metal2 drain
strip carries. 6 um keeps the gate corner at 83 GHz, 33 times the carrier, with the fewest finger
devices (180) and the least area (1041 um2) of the widths that remain, and the most gain. The
count of finger devices sets the time of every extracted transient of the sign-off, which was
already the tightest budget of the project (about 66 s a held drive on the 192 devices of the
earlier nf 48 stack). 4 um would buy a gate corner of 136 GHz for half as many devices again and
0.1 dB of gain, so a chip team would take 6 um.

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

## Flatness

Half the peak-to-peak of |S21| over 2.4 to 2.6 GHz missed its 0.5 dB stretch row at typical and
slow_hot (DR36). The second flatness table shows where the slope comes from. The cell with its
output network, from IN to the output port, varies by less than 0.04 dB across the band, so neither
the output network nor the cell's own poles set it. The input network does. IN looks like a
capacitor of about 16 - j163 ohm at typical (CIN in series with the gate network and the gate of
M1), and the fixture resonates it with a series inductor whose own loss at Q = 5 brings the real part
up to the port. The voltage at IN then follows the input's falling reactance, about 1/f, and the
input network's gain falls by about 1 dB from 2.4 to 2.6 GHz.

Step 8 used to take the input network with the lowest worst S11. It now takes the flattest |S21|
among the networks whose worst S11 at typical stays 0.1 dB under -15 dB, from the impedance of IN
and the transfer from IN to the output port, which an .ac run of each gives. At the chosen sizing
it keeps the 10 nH series inductor and takes a smaller shunt capacitor at IN (0.021 against 0.035
pF), and the input network's gain then falls by 0.87 dB across the band instead of 0.98 dB. Flatness
comes under 0.5 dB at every corner and the gain rises by about 0.3 dB, at the cost of S11 at
fast_cold, which rises from -15.7 to -13.2 dB against the -10 dB row. The stretch row is met with
0.005 dB to spare at slow_hot. A lower Q at the input (a larger CIN, or a resistor that loads IN) should
flatten the band further at some gain, and was not tried.

<!-- begin of the part generated by blocks/driver/study.py -->

Written by `blocks/driver/study.py` at commit 5fec1e3 from its own runs, on the driver's schematic netlist through the testbench fixture.

### The P1dB target

Each row is one run of the sizing script at the target, its held P1dB, gain, PAE and flatness at slow_hot, its lowest cell-plane k over the three corners and 0, 0.4 and 1 nH, its worst Vds at P1dB and the largest average current through the choke at that drive, over the three corners, and its Iq at typical. Misses names each figure that falls short of what the study asks of the chosen sizing. The chosen target is 7 dBm, and the figures that bind it: none.

| Target (dBm) | Ropt (ohm) | R_net (ohm) | Wf / Nf / n | Mirror | P1dB (dBm) | Gain (dB) | k, cell plane | Worst Vds (V) | Drain current (mA) | Iq (mA) | PAE (%) | Flatness (dB) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.5 | 54.6 | 83.3 | 6 / 48 / 2 | 3:10 | 6.51 | 13.10 | 1.208 | 1.179 | 15.4 | 8.837 | 24.9 | 0.507 | p1db |
| 6.0 | 51.4 | 75.6 | 6 / 47 / 2 | 7:24 | 6.98 | 13.20 | 1.235 | 1.200 | 16.2 | 8.945 | 26.6 | 0.497 | p1db |
| 6.5 | 48.4 | 68.6 | 6 / 46 / 2 | 2:7 | 7.49 | 13.23 | 1.223 | 1.218 | 17.1 | 8.832 | 28.7 | 0.498 | p1db |
| 7.0 | 45.7 | 62.4 | 6 / 45 / 2 | 2:7 | 8.00 | 13.20 | 1.222 | 1.228 | 18.2 | 8.645 | 30.8 | 0.495 | none |
| 7.5 | 43.1 | 56.9 | 6 / 45 / 2 | 2:7 | 8.50 | 12.63 | 1.272 | 1.216 | 19.1 | 8.645 | 32.9 | 0.476 | none |

![P1dB and gain at slow_hot against the target](driver_sizing_target.svg)

### Finger width

Each row is the sizing script at 7 dBm with its finger width fixed, its figures at slow_hot but k, which is the lowest over the corners and supply inductances. The replica keeps about the chosen sizing's width in the row's own fingers, so that its bias pole and its mismatch stay comparable. The stack area is the bounding box of the cascode drawn for 25 mA, and the finger devices are those of M1 and M2 together, as the extracted netlist lists them. The script's own rule takes 6 um.

| Wf (um) | Nf | n | Replica fingers | Rg of M1 (ohm) | Gate corner (GHz) | fmax (GHz) | Finger devices | Stack area (um2) | Gain (dB) | k, cell plane | P1dB (dBm) | PAE (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 62 | 10 | 12 | 0.49 | 380 | 62 | 1240 | 2706 | 11.84 | 1.413 | 8.00 | 29.9 |
| 2 | 58 | 5 | 6 | 0.94 | 213 | 48 | 580 | 1725 | 12.81 | 1.271 | 8.05 | 30.7 |
| 3 | 62 | 3 | 4 | 1.57 | 133 | 39 | 372 | 1314 | 13.02 | 1.271 | 7.98 | 30.6 |
| 4 | 46 | 3 | 3 | 1.55 | 136 | 40 | 276 | 1192 | 13.10 | 1.248 | 8.00 | 30.7 |
| 6 | 45 | 2 | 2 | 2.59 | 83 | 31 | 180 | 1041 | 13.20 | 1.222 | 8.00 | 30.8 |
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
| flattest | 0.0212 | 10 | typical | 0.451 | -15.11 | 13.48 |
| flattest | 0.0212 | 10 | slow_hot | 0.495 | -16.42 | 13.20 |
| flattest | 0.0212 | 10 | fast_cold | 0.383 | -13.22 | 13.35 |
| lowest S11 | 0.0353 | 10 | typical | 0.510 | -17.95 | 13.21 |
| lowest S11 | 0.0353 | 10 | slow_hot | 0.551 | -16.20 | 12.91 |
| lowest S11 | 0.0353 | 10 | fast_cold | 0.446 | -15.67 | 13.09 |

| Input network | Part | 2.4 GHz (dB) | 2.5 GHz (dB) | 2.6 GHz (dB) |
|---|---|---|---|---|
| flattest | port to IN | 10.602 | 10.232 | 9.735 |
| flattest | IN to the output port | 3.267 | 3.251 | 3.232 |
| lowest S11 | port to IN | 10.388 | 9.955 | 9.404 |
| lowest S11 | IN to the output port | 3.267 | 3.251 | 3.232 |

### The chosen sizing at each corner

| Corner | P1dB (dBm) | Gain (dB) | S11 (dB) | Flatness (dB) | k, cell plane | Worst Vds (V) | PAE (%) |
|---|---|---|---|---|---|---|---|
| typical | 8.59 | 13.48 | -15.11 | 0.451 | 1.295 | 1.210 | 32.9 |
| slow_hot | 8.00 | 13.20 | -16.42 | 0.495 | 1.222 | 1.153 | 30.8 |
| fast_cold | 8.64 | 13.35 | -13.22 | 0.383 | 1.425 | 1.228 | 32.4 |

<!-- end of the generated part -->
