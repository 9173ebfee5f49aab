* Small-signal gain of the driver at 2.5 GHz, from .ac and from a -30 dBm transient
.include $ROOT/benches/fixture.spice
* open-circuit amplitude for -30 dBm available from the 50 ohm port
.param drive={sqrt(8 * 50 * 1e-3 * 10 ** (-30 / 10))}

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply=0 drive={drive}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 2.5g 2.5g
let source = v(rfin) - 50 * i(v.xfix.vport1)
let port_v = v(rfout)
wrdata ac source port_v

* 50 RF periods, the last 10 read; the step divides the 400 ps period, and at this tolerance a 5 ps step
* reads the gain as closely as 1 ps did at ngspice's default
.options reltol=1e-4 klu
tran 5p 20n 14n 5p
linearize
let source = v(rfin) - 50 * i(v.xfix.vport1)
let port_v = v(rfout)
wrdata tran source port_v
.endc
.end
