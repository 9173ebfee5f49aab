# Parameter points of the primitives, each drawn by `make` into a cell of its own for DRC and LVS.
# Lengths are in um.

mos = [
    { kind = "nmos", wf = 0.5, nf = 1, n = 1, l = 0.13 },
    { kind = "nmos", wf = 2.0, nf = 16, n = 4, l = 0.13 },
    { kind = "nmos", wf = 4.0, nf = 64, n = 2, l = 0.13 },
    { kind = "nmos", wf = 0.3, nf = 2, n = 1, l = 0.13 },
    { kind = "nmos", wf = 1.0, nf = 4, n = 3, l = 0.13, ends = 1 },
    { kind = "nmos", wf = 2.0, nf = 64, n = 1, l = 0.5 },
    { kind = "pmos", wf = 0.5, nf = 1, n = 1, l = 0.13 },
    { kind = "pmos", wf = 2.0, nf = 8, n = 2, l = 0.13 },
    { kind = "pmos", wf = 4.0, nf = 32, n = 3, l = 0.25 },
    # uneven folds on a shared gate bar (finding DR17)
    { kind = "nmos", wf = 6.42, nf = 62, n = 1, l = 0.915 },
    { kind = "nmos", wf = 3.41, nf = 63, n = 7, l = 0.35 },
    { kind = "pmos", wf = 3.01, nf = 63, n = 4, l = 0.545, ends = 1 },
    # dummy gates at the row ends (finding DR26)
    { kind = "nmos", wf = 4.0, nf = 2, n = 1, l = 0.13, dummies = true },
    { kind = "nmos", wf = 0.3, nf = 2, n = 3, l = 0.13, dummies = true },
    { kind = "nmos", wf = 2.0, nf = 62, n = 2, l = 0.5, dummies = true },
    { kind = "pmos", wf = 2.0, nf = 2, n = 1, l = 0.13, ends = 1, dummies = true },
    { kind = "pmos", wf = 1.0, nf = 4, n = 3, l = 0.25, dummies = true },
    # drain and source sized for a design current in mA (finding DR18)
    { kind = "nmos", wf = 4.0, nf = 32, n = 3, l = 0.13, current = 20.0 },
    # rows between 35.88 and 36.38 um, within the reach of each side's own tap (finding DR31)
    { kind = "nmos", wf = 2.0, nf = 2, n = 1, l = 8.56, dummies = true },
    { kind = "pmos", wf = 2.0, nf = 2, n = 1, l = 8.56, dummies = true },
]

cascode = [
    { kind = "nmos", wf = 2.0, nf = 1, n = 1, l1 = 0.13, l2 = 0.13 },
    { kind = "nmos", wf = 2.0, nf = 2, n = 1, l1 = 0.13, l2 = 0.13 },
    { kind = "nmos", wf = 2.0, nf = 16, n = 4, l1 = 0.13, l2 = 0.13 },
    { kind = "nmos", wf = 2.0, nf = 64, n = 2, l1 = 0.13, l2 = 0.13 },
    { kind = "nmos", wf = 0.5, nf = 3, n = 3, l1 = 0.13, l2 = 0.2 },
    { kind = "pmos", wf = 1.0, nf = 4, n = 2, l1 = 0.13, l2 = 0.13 },
    # uneven folds on a shared gate bar (finding DR17)
    { kind = "nmos", wf = 1.53, nf = 59, n = 1, l1 = 0.315, l2 = 0.365 },
    { kind = "pmos", wf = 0.835, nf = 31, n = 2, l1 = 0.37, l2 = 0.28 },
    # the driver's stack at its planned size and current, and the same width in 2 um fingers (DR18, DR19)
    { kind = "nmos", wf = 4.0, nf = 32, n = 3, l1 = 0.13, l2 = 0.13, current = 25.0 },
    { kind = "nmos", wf = 2.0, nf = 32, n = 6, l1 = 0.13, l2 = 0.13, current = 25.0 },
    # the stack as the sizing script chose it, at its design current
    { kind = "nmos", wf = 6.0, nf = 45, n = 2, l1 = 0.13, l2 = 0.13, current = 25.0 },
    # dummy gates at the row ends: the driver's replica, and a wider stack
    { kind = "nmos", wf = 6.0, nf = 2, n = 1, l1 = 0.13, l2 = 0.13, dummies = true },
    { kind = "nmos", wf = 2.0, nf = 16, n = 2, l1 = 0.13, l2 = 0.13, dummies = true },
]


# common-centroid mirrors, m units on IN and k on OUT (finding DR9)
mirror = [
    { kind = "pmos", wf = 1.0, nf = 2, l = 0.13, m = 2, k = 5 },
    { kind = "pmos", wf = 2.0, nf = 2, l = 0.5, m = 2, k = 10 },
    { kind = "nmos", wf = 1.0, nf = 2, l = 0.13, m = 1, k = 2 },
    { kind = "nmos", wf = 2.0, nf = 2, l = 0.5, m = 2, k = 6 },
    { kind = "nmos", wf = 0.5, nf = 4, l = 0.25, m = 5, k = 2 },
    { kind = "nmos", wf = 0.3, nf = 2, l = 0.13, m = 2, k = 2 },
    { kind = "pmos", wf = 4.0, nf = 6, l = 0.35, m = 3, k = 4 },
    # in rows: the bias mirror's unit at 3:10 and 3:20, an NMOS in two rows, and 32 units (finding DR28)
    { kind = "pmos", wf = 4.0, nf = 2, l = 1.0, m = 3, k = 10 },
    { kind = "pmos", wf = 4.0, nf = 2, l = 1.0, m = 3, k = 20 },
    { kind = "nmos", wf = 4.0, nf = 4, l = 0.5, m = 4, k = 12 },
    { kind = "pmos", wf = 4.0, nf = 2, l = 1.0, m = 8, k = 24 },
]

# rppd resistors, plain and with a cap_cmim across them (the RC gate network)
rcnet = [
    { w = 0.5, l = 0.5 },
    { w = 1.0, l = 5.5 },
    { w = 4.0, l = 3.6 },
    { w = 0.5, l = 0.5, cap_w = 1.64, cap_l = 1.64 },
    # near 200 ohm and 2 pF, 1 kohm and 1 pF, 4 kohm and 0.5 pF
    { w = 2.0, l = 1.27, cap_w = 36.5, cap_l = 36.5 },
    { w = 1.0, l = 3.55, cap_w = 25.8, cap_l = 25.8 },
    { w = 1.0, l = 15.2, cap_w = 18.25, cap_l = 18.25 },
    # a resistor longer than its plate, whose Z reaches the plate along a Metal5 bar
    { w = 4.0, l = 40.0, cap_w = 5.0, cap_l = 5.0 },
    # w an odd multiple of the grid, whose middle lies off it (finding DR29)
    { w = 1.185, l = 20.365, cap_w = 24.96, cap_l = 9.125 },
    { w = 2.775, l = 11.22, cap_w = 31.7, cap_l = 58.88 },
    { w = 6.215, l = 17.48, cap_w = 44.375, cap_l = 33.49 },
]

# MIM decoupling arrays of two unit sizes, and the smallest and largest units (finding DR10)
decap = [
    { w = 20.0, l = 20.0, rows = 1, columns = 1 },
    { w = 20.0, l = 20.0, rows = 2, columns = 3 },
    { w = 20.0, l = 20.0, rows = 4, columns = 4 },
    { w = 50.0, l = 50.0, rows = 1, columns = 1 },
    { w = 50.0, l = 50.0, rows = 2, columns = 3 },
    { w = 50.0, l = 50.0, rows = 4, columns = 4 },
    { w = 1.64, l = 1.64, rows = 2, columns = 3 },
    { w = 72.9, l = 72.9, rows = 1, columns = 1 },
]

# guard rings around a device, at three sizes; width and pitch of the ring default to their minimum
guarded = [
    { device = "mos", kind = "nmos", wf = 0.5, nf = 1, n = 1, l = 0.13, clearance = 0.5 },
    { device = "mos", kind = "pmos", wf = 2.0, nf = 4, n = 2, l = 0.13, clearance = 1.0, width = 0.5, pitch = 0.5 },
    { device = "cascode", kind = "nmos", wf = 2.0, nf = 16, n = 2, l1 = 0.13, l2 = 0.13, clearance = 2.0, width = 1.0 },
    # rings at exactly the minimum clearance, 0.34 um (finding DR25)
    { device = "mos", kind = "nmos", wf = 1.0, nf = 2, n = 1, l = 0.13, clearance = 0.34 },
    { device = "mos", kind = "pmos", wf = 1.0, nf = 2, n = 1, l = 0.13, clearance = 0.34 },
    # uneven fold on a shared gate bar inside a ring (finding DR17)
    { device = "cascode", kind = "nmos", wf = 1.565, nf = 43, n = 2, l1 = 0.775, l2 = 0.225, clearance = 0.865, width = 0.56, pitch = 0.96 },
]
