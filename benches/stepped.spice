* The driver through its fixture under a drive that steps up every few periods
.include $ROOT/benches/fixture.spice
* KLU runs the extracted stack 2.5 times as fast as the default solver, with the same figures
.options reltol=${reltol} klu

XDUT IN OUT VDD IREF 0 driver
XFIX RFIN RFOUT IN OUT VDD IREF 0 fixture lsupply=0 drive=0

* The port's own source is off, and a current of amplitude/50 ohm across its 50 ohm gives the same
* open-circuit sine. The amplitude steps at whole periods.
VLEVEL LEVEL 0 pwl(${levels})
BDRIVE 0 RFIN i = v(level) * sin(fixture_w0 * time) / 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
let drive_v = v(level)
let port_v = v(rfout)
wrdata stepped drive_v port_v
.endc
.end
