* Peak drain-to-source voltage of each device of the driver under one held drive, from .meas of the
* drain and source nodes, as a second simulation beside the held bench's own figures
.include {header}
.include {netlist}
.include {fixture}
.options reltol=1e-4 klu

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply=0 drive={drive}

.tran 10p 40n 0 10p

* the last ten periods of 400 ps; drain first, then source
.meas tran m1_max max v(xdut.mid) from=36n to=40n
.meas tran m1_min min v(xdut.mid) from=36n to=40n
.meas tran m2_max max par('v(out)-v(xdut.mid)') from=36n to=40n
.meas tran m2_min min par('v(out)-v(xdut.mid)') from=36n to=40n
.meas tran m1r_max max v(xdut.midr) from=36n to=40n
.meas tran m1r_min min v(xdut.midr) from=36n to=40n
.meas tran m2r_max max par('v(xdut.gr)-v(xdut.midr)') from=36n to=40n
.meas tran m2r_min min par('v(xdut.gr)-v(xdut.midr)') from=36n to=40n
.meas tran mp1_max max par('v(iref)-v(vdd)') from=36n to=40n
.meas tran mp1_min min par('v(iref)-v(vdd)') from=36n to=40n
.meas tran mp2_max max par('v(xdut.gr)-v(vdd)') from=36n to=40n
.meas tran mp2_min min par('v(xdut.gr)-v(vdd)') from=36n to=40n
.end
